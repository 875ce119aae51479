Layout of gm_core and rstring
=============================

Both cells are drawn by Magic Tcl scripts, ``layout/gm_core.tcl`` and
``layout/rstring.tcl``, which paint the devices and wires with plain box and
paint commands on the sky130A technology of Magic. ``make layout`` runs them
and writes ``build/layout/gm_core.gds`` and ``build/layout/rstring.gds``. The
GDS is the layout that signoff judges, and the models configuration
(signoff/hall_fe.toml) simulates the netlists extracted from it, capacitance
only. The pictures ``doc/gm_core.png`` and ``doc/rstring.png`` are generated
from the GDS by ``make png`` (tools/layout_png.py, the klayout module with the
kit's layer colours).

Every port is labelled on metal in the top cell, on the left end of its m2
track or on the top of its m3 column.

gm_core
-------

The cell is 100 um by 76 um and holds three blocks, from the bottom: the two
tails, the four source resistors and the input array. The nets of a block run
on horizontal m2 tracks above and below its rows. Each device contact reaches
its track by an m1 stub and a via, and a channel of m3 columns on the left
joins the upper and lower tracks of each net.

The input array holds GM1 and GM2 as 16 units of pfet_01v8_lvt with two fingers
of W = 7.5 um and L = 2 um (S G D G S), so each device is four units and eight
fingers, 60 um in all. The units sit in two rows of ten, with a dummy unit at
each end of each row. The letters name the devices (A = M1a, B = M1b, C = M2a,
D = M2b, X = dummy):

======= =====================
Row     Units, left to right
======= =====================
upper   X C D A B B A D C X
lower   X A B C D D C B A X
======= =====================

The centroid of every device is the centre of the array, so a linear gradient
in either direction moves all four alike and leaves Gm1/Gm2 and both pair
offsets unchanged. Each pair is cross-coupled across the two rows, and the
pairs of GM1 and GM2 alternate two units at a time. Every unit has its own
n-well with an n-tap row along its outer side, and the tap is joined in li to
both source contacts, so each device's well sits at its source. The upper row
is the lower one mirrored, so that the four gate tracks (in1p, in1n, in2p,
in2n) run once between the rows. The dummies have gate, drain, source and well
on vdd.

The tails are pfet_01v8 fingers of W = 10 um and L = 4 um in one n-well at vdd,
two rows of eight units of two fingers (S G D G), with a shared diffusion a row
and a dummy gate on vdd at each end. The rows read tail1 tail2 tail2 tail1
tail1 tail2 tail2 tail1 (lower) and the same with tail1 and tail2 exchanged
(upper), so each tail has eight units of 20 um with one centroid.

The source resistors are res_high_po units, W = 2.85 um and L = 5.76 um, in one
row inside a p-tap ring on vss: dummy, Rsa1, Rsa2, Rsb2, Rsb1, dummy. The
halves of each pair sit symmetrically about the centre and GM1's pair encloses
GM2's, so both pairs share one centroid, as the input devices do. The dummies
have both ends on the ring.

rstring
-------

The cell is 135 um by 169 um. Its 230 res_high_po units (W = 2.85 um,
L = 7.5 um, about 1 kohm each) and 85 dummies form one array of nine rows of
35 units, with a dummy unit at each end of every row and a whole dummy row at
the top and at the bottom, all inside a p-tap ring on vss. Within a row the
units are joined in series by m1 links, alternately at the bottom and the top
end. Rows are counted from the bottom:

===== ===================================================
Row   Contents
===== ===================================================
0     dummies
1     RF p, 33 units from outp
2     RF n, 33 units ending at t100n
3     RF n, 33 units
4     taps and RG: A B A B g h h g . g h h g B A B A
5     RF p, 33 units
6     RF p, 33 units ending at t100p
7     RF n, 33 units from outn
8     dummies
===== ===================================================

RF p takes rows 1, 5 and 6 and RF n rows 2, 3 and 7, which are three rows
below and above the centre row at -3, +1, +2 and -2, -1, +3, so both halves
of RF share the centroid of the array. In the centre row, A is a strand of
three units from t100p to t400p (Rmp0 to Rmp3) and B the same between t100n
and t400n, g is an RG unit from t400p to centre (Rgp0 to Rgp3), h one from t400n
to centre, and the dot a dummy. The eight RG units sit at the centroid and the
eight tap strands alternate around them, mirrored about the middle unit. The
five tap nets run on m2 over the end pads of the centre row, so no tap wire
leaves the array before its label at the left edge. The row ends are joined
through m3 columns beside the array.

The feedback capacitors Cfp and Cfn (cap_mim_m3_1, 32 um by 32 um) sit above
the array, with their m3 bottom plates joined to centre and their top plates
reached in m4 from outp and outn.

The level shift sits below the array at the right: the inverters that make
chop_b and chop_t, the four swap switches, and the half sinks Mls1 and Mls2 as a
matched pair, mirrored about their adjacent sources, with a dummy poly line at
each side.

Results
-------

======================== ========= =========
Figure                   gm_core   rstring
======================== ========= =========
area (um2)               7609      22753
wiring (fF, extracted)   790       843
Magic DRC errors         0         0
KLayout DRC errors       0         0
LVS                      match     match
======================== ========= =========

The figures come from ``signoff run signoff/gm_core.toml`` and ``signoff run
signoff/rstring.toml`` at commit f40c005, which ran DRC (the kit's KLayout deck
and Magic's full rules), LVS, extraction and the block benches on the extracted
netlists. Both configurations end in SIGNOFF PASS. Their rows hold the block
alone at tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, high resistors and
capacitors) and ff_cold (1.98 V, -40 C, low), with no mismatch:

=================================== ========== ========== ========== ===========
Figure (extracted layout)           tt         ss_hot     ff_cold    Limit
=================================== ========== ========== ========== ===========
Gm1 (mS)                            0.2929     0.2593     0.3337
Gm1/Gm2 less one, 1 kHz (%)         0          0          0          +/-0.3
Gm1/Gm2 less one, 4 MHz (%)         -0.0007    -0.0008    -0.0006
Gain-400 taps, 1 + 2RF/RG           400.15     400.71     400.06
Gain-400 ratio less one (%)         0.036      0.178      0.016      +/-0.3
Gain-100 taps, 1 + 2RF/RG           100.04     100.18     100.02
Gain-100 ratio less one (%)         0.036      0.178      0.016      +/-0.3
Taps' common mode (V)               0.451      0.399      0.506
=================================== ========== ========== ========== ===========

The gm_core bench holds both pairs at the channel's bias (10 uA into a
pfet_01v8 diode of one tenth of a tail, inputs at 0.45 V, outputs at 0.46 V)
and takes each Gm from an .ac run. Since the extracted units of GM1 and GM2 are
alike, the ratio row judges the connection of every unit and not mismatch. The
rstring bench drives the outputs at 0.8 V of common mode with the half sinks
on, and takes both ratios from a DC step of 0.4 V. Its error, the same for both
ratios, comes from the level shift: a direct ngspice run of the ss_hot deck with
the sink current set to zero gave both ratios exact.

The extracted fingers of gm_core sit in other model bins than the single wide
devices of the schematic. The two tails draw 202 uA in the layout against 194
uA in the schematic, and Gm1 is 0.293 mS against 0.287 mS at tt.

With the layout keys in the models configuration, the channel's benches
simulate both extracted cells. ``signoff sim signoff/hall_fe.toml gain --corner
tt`` and the same with ``--schematic`` (the schematics without their wire-load
estimates), and the stability bench in the same two views, gave:

======================================= =========== ================
Figure at tt                            schematic   extracted cells
======================================= =========== ================
gain.g400                               397.06      397.33
gain.g100                               100.42      100.62
stability.cl_g400                       396.8       397.2
stability.cl_g100                       99.88       100.04
stability.pm_g100_deg                   79.3        78.2
stability.pm_cm_deg                     86.7        84.6
======================================= =========== ================

On the shared machine the extracted gain run took 29.5 minutes of wall time
against 15.8 minutes for the schematic run, each on one thread, so the
channel's transient benches run about twice as long with the drawn cells.

The planted fault gm_core_unit_typo (tests/faults) types the last input unit of
the upper row as M1a in place of M2a. LVS catches it in the same run, reporting
M1a at W = 75 um and M2a at W = 45 um.

Design failures
---------------

Gate stubs of the two input rows shorted
    The first layout put the gate contact of every input unit over the drain.
    A lower unit and the upper unit in the same column then ran their m1 gate
    stubs over the shared gate tracks in one column and met, and LVS found
    in1p shorted to in2p and in1n to in2n. The gate contact now sits over the
    first finger in the lower row and over the second in the upper row.

Vias as wide as their wires
    Vias painted over the full width of an m1 stub or an m3 column left no
    metal beyond the via area, and Magic reported 360 via.5a and 58 met3.4
    errors. Vias are now painted 0.05 um inside the m2 track that they land on.

Top plate metal flush with the capacitor contact
    An m4 top plate drawn exactly over the contact area of the MIM gave 16
    met4.3 errors. The m4 now extends 0.005 um beyond the contact, as the kit's
    generator draws it.

Ideal capacitors in the schematics
    LVS refuses the estimated wire loads (Cwoa, Cwob, Cwt100p, Cwt100n,
    Cwt400p, Cwt400n), which cannot be drawn. They are removed from
    gm_core.sch and rstring.sch, since the extracted netlists now carry the
    wiring.

AC drive of the ratio bench
    ``alter`` on the AC magnitude of a voltage source left the source as it
    was, so GM2 was never driven. The bench sets the drive by ``alterparam``
    and ``reset``.
