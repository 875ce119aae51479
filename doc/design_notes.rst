Design notes
============

Each note records a failure met while the first cut was designed at the
typical corner, with its cause and the fix that the schematics now carry. The
figures come from ngspice runs of the schematics (operating point, .ac loop
gain or transient, as named). "The sign-off run" is ``signoff run
signoff/hall_fe.toml`` at commit dbc3acd, also on the schematics.

First-stage loads in triode
---------------------------

The first operating point put both first-stage outputs at the supply and the
outputs of the amplifier at ground. The PMOS cascode gate (pcas) sat at 0.53 V,
so the cascodes pulled their sources up to 1.75 V and the 25 uA loads ran in
triode with 6 uA. The pcas diode is now a narrow, long lvt device (W/L = 1/2.5),
which puts pcas near 0.44 V and leaves the loads about 0.45 V.

Common-mode feedback with no headroom
-------------------------------------

A PMOS pair fed the sink replica diode directly. With the replica's gate near
1.1 V and the pair's sources near 1.1 V, the pair ran in triode and the
common-mode loop lost its range. The pairs now steer their reference-side
currents into an NMOS diode (nx), whose mirror takes current from a fixed PMOS
source that feeds the replica. The nx mirror is lvt so that the low clamp keeps
its headroom.

Folding nodes too low
---------------------

With ncas at 1.25 V the folding nodes sat at 0.46 V and the sinks ran in
triode, so the common-mode feedback saturated while the centre stayed 90 mV off.
The ncas stack now uses 55 string units and the sinks are wider, which puts the
folding nodes near 0.55 V.

Open-loop gain of 83 dB
-----------------------

The static gain at gain 400 was 3.5 % low. The loop gain, measured with the loop
broken at GM2's inputs, was 31 dB at gain 400. The loads were near triode and
the cascodes were short. Every PMOS mirror now has L = 2 um, the NMOS cascodes
L = 2 um, and the output stage runs 150 uA a side with wider devices. The
open-loop gain is now about 94 dB at tt in one static phase (.ac with the loop
broken at GM2's inputs). At ss_hot it falls to 82 dB, which leaves the gain-400
rows open there. (Correction: a static-phase run made for the design review
found 76.5 dB at ss_hot, not 82; the 82 dB figure did not reproduce. The note
Cascodes near triode at 105 C gives the fix.)

Common-mode oscillation
-----------------------

The first transient oscillated rail to rail in common mode with a period of
about 0.5 us. Two causes were found with .ac runs of the common-mode loop:

- GM2's input common mode is the output common mode, so a tail with a finite
  output conductance forms a positive common-mode loop. The lvt tail
  (10 uS) made it as strong as the common-mode feedback. The tails are now
  regular PMOS devices of L = 4 um (2 uS).
- The sink gates, 5 pF in all, sat on a 10 kohm replica node, a pole near
  3 MHz inside a loop whose crossover was near 20 MHz. The common-mode feedback
  now drives small separate sinks (W/L = 28/1) beside fixed sinks.

A loop gain measured by breaking the loop at the feedback amplifier's input
includes the positive loop of the first cause, so its sign was misleading. The
common-mode loop is now broken between the outputs and the string.

With the sinks split, a low fast gain kept the loop inside the output pole, and a
slow integrating trim was added for the DC accuracy. At ss, 1.62 V and -40 C
that pair formed a relaxation oscillation: the trim wound up while the outputs
sat at a rail, and the weak fast path could not absorb its range, so the outputs
swung between the rails every few microseconds (transient of the function
bench). The fast path is now strong again (83 kohm of degeneration), its
crossover is held down by 3 pF Miller capacitors from the string centre to each
first-stage output, which act on the common mode alone, and the trim spans only
about 5 uA at the sinks, which the fast path absorbs within tens of
millivolts. The sign-off run gives 83 to 104 degrees of common-mode margin over
the four corners.

Clamp leakage
-------------

The clamp pairs of the common-mode feedback were not fully steered in normal
operation: the low clamp's off side carried 4 uA and added about 80 uS to the
common-mode gain, which cut the margin to 15 degrees. The clamp devices are now
wider and the low clamp's threshold sits 2/22 of the plate voltage above the low
bias terminal, about 0.32 V under the centre. The high clamp's reference is
described under the next note.

Outputs stuck at the supply
---------------------------

After the fast common-mode gain was halved, a start-up from both outputs at the
supply stayed there: with GM2 off, the sinks still exceeded GM1's current plus
the loads by about 1 uA. The high clamp now carries 40 uA, which switches off
the common-mode share of the sinks (about 85 uA a side at tt) once the centre
passes its reference. The same
start-up then leaves the supply within 1 us at tt (a transient with the supply
already up and both outputs starting at it).

At 1.62 V the clamp was still too weak: it compared the centre with the plate
drive node (0.9 V), which left its devices 0.7 V of gate drive, and at ss and
-40 C they passed 5 uA instead of 40 uA, so the outputs stayed at the supply.
The clamp's reference (vclamp) is now a tap of the bias divider, 8/11 of the way
from vpcm to the high bias terminal (about 0.69 V). The sign-off run gives
start-up times of 3.3 to 5.9 us over the four corners.

Output common mode followed the bias switches
---------------------------------------------

vpcm and the output common mode were first taken from the plate drive node,
which includes the bias switches' resistance. At ss, 1.62 V and -40 C the
switches added about 500 ohm and moved the output common mode to 0.92 V. vpcm
is now the average of the plate's two bias terminals, sensed through their own
switches, and the bias-in switches are larger. The sign-off run gives 0.729 to
0.831 V over the four corners, so the row is still open at ss_hot.

Noise of 30.2 nV/rtHz
---------------------

The first noise estimate at tt was 30.2 nV/rtHz. The .noise contributions showed
the sinks' degeneration resistors first (8.6 nV/rtHz each for the common-mode
sinks) and the GM source resistors next. The sink degeneration now drops 0.3 V
instead of 0.2 V, and the GM source resistors are 0.8 kohm instead of 1.6 kohm,
with the Miller capacitors raised to 0.58 pF to keep the GBW near 65 MHz. A
.noise run at tt then gave 24.1 nV/rtHz at gain 400, and the sign-off run, after
the switch change below, gives 23.7.

At ss_hot the estimate was 29.5 nV/rtHz, with the sense and feedback switches
(2 um, about 4.5 nV/rtHz each) among the larger parts. They are now 6 um wide,
and the sign-off run gives 28.5 nV/rtHz at ss_hot.

Time column of the waveform files
---------------------------------

The bandwidth bench at ss_hot failed in the measurement with "time does not
increase": with 10 significant digits, two time points 0.1 fs apart near 30 us
printed as the same time. The decks now write their tables with 15 digits
(``option numdgt=15``), and the measurement still refuses a time column that does
not increase.

Unchopped cascodes set the residual offset
------------------------------------------

The first circuit gave a residual offset of -199 to +147 uV (mean +/- 3 sigma of
10 samples at tt). Both cascode pairs sat outside the two current choppers, so
their threshold mismatch set a fixed voltage at the node below them, which that
node's resistance (about 0.1 Mohm at the folding nodes, 0.32 Mohm under the
PMOS cascodes) turned into a DC current at the first-stage outputs. The fix came
in two steps, described in the next two notes. The three attempts, each a
10-sample offset run at tt on the schematics, are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - Offset, gain 400 (uV)
     - Gain 400 at tt
     - Gain 400 at ss_hot
   * - first circuit, choppers A and B at the cascode sources (commit dbc3acd)
     - -199 to +147
     - 396.9
     - 368.1
   * - one output chopper at the first-stage outputs (the topology of commit
       e30f869, offset run before its resizing)
     - -14 to +21
     - 386.9
     - 367.3
   * - chopper A between two NMOS cascodes, chopper B at the PMOS cascode
       sources (commit 30a9681)
     - -54 to +68
     - 401.3
     - 395.5

The gain figures come from the gain bench (chopped, mismatch off); the second
attempt's are from the review of that change. The offset row is still open; its
budget by sensitivity is the next step (``make offset-budget``).

An output chopper at a high-impedance node costs loop gain
----------------------------------------------------------

Moving one chopper to the first-stage outputs put every first-stage device
ahead of it, and the residual fell to -14 to +21 uV. The chopped gain at gain
400, however, fell to 386.9 at tt and 367.3 at ss_hot, while the static loop
gain had risen. At every swap the capacitance of the cascode drains (100 fF at
tt, 195 fF at ss_hot by .ac) carries the charge C (V(o1a) - V(o1b)) from one
first-stage output to the other, a resistor of 1/(2 f C) across the Miller node,
far under the cascodes' megohms. Both choppers are now back at low-impedance
nodes. Chopper A sits between an inner NMOS cascode, which it chops, and an
outer one, whose source sees the inner one's output resistance (a few Mohm).
Chopper B sits at the PMOS cascode sources, which see the L = 8 loads. Three NMOS
levels and the 0.3 V sink degeneration need about 0.8 V under the first-stage
outputs at ss_hot, so the output NMOS devices are narrow (24/1.5) and run at
300 uA a side, which puts the first-stage outputs at 0.92 to 0.97 V and keeps
the output pole high enough for the common-mode loop.

Cascodes near triode at 105 C
-----------------------------

At ss_hot the NMOS cascodes kept 11 mV of saturation margin and the first
stage's gain fell from 786 to 130. The folding-node replica (ncas) now runs at
the cascodes' current density on 58 string units, the sinks and cascodes are
wider (0.1 V of vdsat), and the PMOS loads and cascodes are long. The static
closed-loop gain at ss_hot rose from 378.3 to 398.6 and the chopped gain to
395.5 (gain and stability benches, schematic).

Plate current off by -2 to +5 %
-------------------------------

The plate current was 40 times the reference current within -3.7 to +2.5 % over
the corners (operating point in phase 0, schematic). Two causes were found. The
output mirror's devices were 40 um wide against a 4 um reference, which the kit
models in different size bins; the output devices are now 4 um fingers (nf =
10). The NMOS mirror from iref had L = 1 and drain voltages 0.2 to 0.4 V apart,
which followed the supply. The iref diode and its copies are now L = 4, and both
the diode and the plate drive's copy have an lvt cascode on ncas, so they share
one drain voltage. The operating bench gives -0.42 to +0.61 % at the four
corners (row ``plate_current``).

Plate current over the supply
-----------------------------

At every corner the plate current rises with the supply, from -0.29 % at
1.62 V to +0.69 % at 1.98 V at tt and from +0.32 to +1.45 % at ss_cold
(``make dr8``, runs/dr8.txt; schematic, with the extracted core). Operating
points of the operating bench's netlist at tt, 1.62 and 1.98 V (ngspice on the
same netlist, with the extracted core), with device
currents and node voltages printed, split the 0.98 % into two parts. The NMOS
mirror from iref moves by 0.15 %: ncas climbs from 1.22 to 1.34 V with the
supply, because its source, the lvt PMOS Mnc, is out of saturation at 1.62 V
(the same cause as the gain at ss, 105 C, 1.98 V in the crossings below), so
the iref diode's cascode goes into triode (18 mV across it at 1.98 V) and the
plate drive's copy gets 44 mV more drain voltage than the diode. The 40:1 PMOS
mirror moves by 0.83 %: its cascode gate pcg is a diode from the supply, so the
mirror devices keep only about 0.36 V of source-drain voltage, near the edge of
saturation, and the output's L = 0.5 cascode, whose drain sits at the plate's
fixed 0.85 V, passes 14 mV of the supply's 0.36 V to the output device that
the reference device does not see. Lengthening both cascodes to L = 1 and the
pcg diode to L = 2 halved the slope at tt (-0.26 to +0.30 %) but left +0.68 to
+1.16 % at ss_cold, and an L = 2 mirror in 20 fingers moved the ratio by 2 to
10 % through the kit's size bins; neither was kept.

The fix came in three parts. The kit computes each corner's threshold shift
from an instance's total width, so the 4 um reference and the 40 um outputs
in ten fingers got different shifts at every corner but tt (up to +0.77 % at
ss_hot); the mirror is now 40 identical 8/2 output instances against one 8/2
reference, each with its own 16/1 cascode. The L = 2 mirror and L = 1 cascodes
keep the reference drain's movement with the supply off the output devices,
and the pcg diode (1/1.25) leaves the mirror 0.1 to 0.15 V over vdsat. The
reference cascodes of the iref diode and of the plate drive are regular-vt
devices, which stay saturated. ``make dr8`` (runs/dr8.txt, commit 0ad1e07)
gives -0.30 to -0.07 % over 1.62 to 1.98 V at the four corners, and the
operating bench -0.29 to +0.21 % at the six crossings at the same supplies
(schematic, with the extracted core). At ff, 105 C the reference cascode Mc0
sits 41 to 45 mV in triode, since the lvt mirror's window between vsg and
vdsat is about 0.26 V; the output cascodes see the same source-drain voltage,
so it costs only 0.07 to 0.21 %.

Common-mode feedback off by 20 to 60 mV
---------------------------------------

With the wider first stage, GM2's input common mode (the string centre) sat 20
to 45 mV under GM1's (vpcm), and on the extracted core 26 to 61 mV. The
centre trim had railed at zero current, and the v-to-i amplifier that sets the
level shift had 0.17 V on its output device. The follower is now wide, so the
pair keeps 0.3 V, the fixed current into the sink replica is raised so the
trim works mid-range, and the trim device is twice as wide. The operating bench
gives GM2's common mode 7 to 12 mV over GM1's at the four corners.

A stronger trim bent the common-mode loop
-----------------------------------------

Longer devices in the centre trim (for more DC gain) brought a phase lead of
about 180 degrees between 100 Hz and 10 kHz into the broken common-mode loop,
so the stability bench could not define a margin. With the trim's gate
grounded the loop was clean (80 degrees), so the trim was the cause. The trim
keeps its short devices and only its range and centre changed.

The extracted string doubled the bench time
-------------------------------------------

The supply bench took 223 CPU seconds with the extracted rstring and gm_core
against 116 with the schematics. The string's extraction holds 963 capacitors
(735 of them couplings between unit nodes) and 85 shorted dummy resistors. The
channel now simulates a reduced view (``make reduced``, tools/reduce_extraction.py):
couplings under 10 fF go to ground at both ends, so no net loses capacitance,
larger ones stay, and shorted dummies are dropped. The same bench then took 134
CPU seconds and gave the same supply current to 0.01 %.

The PMOS loads sat at the edge of saturation
--------------------------------------------

The residual offset at tt was -54 to +68 uV (10 samples, schematic), mostly
from the unchopped PMOS cascodes, whose sources saw 0.27 Mohm (design review
RC6). Cause: the pcas diode (L = 2.5) put the loads only 0.35 V from vdd,
86 mV over vdsat at tt, while the cascodes below them had about 0.36 V spare.
Fix: the diode is L = 4, which moves that spare room to the loads: 0.51 V
across them at ss_hot, with the cascodes still 130 mV over vdsat
(operating points of the operating bench's netlist, schematic). Those
operating points were taken at 1.8 V, not 1.62 V; see the next note. Offset at tt
after the fix (signoff sim offset at tt, 10 samples, schematic): -20.0 to
+29.8 uV at gain 400, -21.4 to +29.6 uV at gain 100. The stability rows stay
met at all four corners (signoff sim stability). The other corners' offsets,
the other benches and the offset budget were not run on this change.

The PMOS cascodes in triode at ss_hot, and chopper A's switches
----------------------------------------------------------------

The landing run of the pcas change (L = 4) missed gain_g400 at ss_hot (389.9)
and gave -79 to +127 uV of offset there (10 samples). Cause of the gain miss:
the operating points of the previous note came from a copy of the bench deck
cut before the corner's own ``.param vdd`` lines, which signoff appends at the
end, so they were taken at 1.8 V. At 1.62 V and 105 C (ss) the loads took
0.49 V and left the PMOS cascodes (100/2, lvt) 38 mV in triode, 0.13 V across
them against 0.17 V of vdsat (gds 79 uS). Fix, from operating points of the
operating bench's netlist at the corner's own supply: the pcas diode is L = 3,
the output NMOS devices are 28 wide (the first-stage outputs 20 to 30 mV lower,
0.90 to 0.94 V), which leaves the loads 130 mV and the cascodes 80 mV over
vdsat at ss_hot (82 mV with the final 200/4 cascodes). The gain at ss_hot is back
to 396.7 (signoff sim gain at ss_hot, schematic with the extracted core). Widening the cascodes to 200/2 instead left the
common-mode loop's margin undefined at ss_cold (its broken loop gain rose over
1 MHz), so they keep W/L = 50.

The offset at ss_hot stayed at -79 to +128 uV with the cascodes in saturation.
Knocking the mismatch of one group out of one sample (mult = 1e9 on its kit
devices in a copy of the run folder of signoff sim offset at ss_hot, rerun in
ngspice with ngbehavior=hsa; schematic with the extracted core; the sample at
+80 uV) found chopper A's switches:
80 uV with them, 0.7 uV without. At 1.62 V and 105 C those 4/0.15 NMOS switches
sit 0.7 V above ground with 0.12 V of overdrive, so their threshold mismatch
changes their on-resistance and the charge they carry at each swap by several
percent. They are now 16 wide; in the same run-folder copies three samples fell from 61, 80 and 42 uV to
3.6, 15.6 and 7.1 uV (lvt switches of 4 or 8 did less). The next term at
ss_hot was the PMOS cascodes (24 of 34 uV in the worst sample), whose sources
see only the loads' 0.58 Mohm there (operating point, schematic); the cascodes are now 200/4 (W/L kept,
four times the area), which halved it.

Offset after the fix (signoff sim offset, 10 samples, schematic with the
extracted core): -15.5 to
+26.1 uV at tt and -23.4 to +35.4 uV at ss_hot at gain 400 (gain 100 within
1 uV of it). ss_cold and ff_cold are in the README's table. The offset budget
(make offset-budget) was not rerun on this circuit.

Crossings: gain at ss, 105 C, 1.98 V and the common-mode margin at hot corners
------------------------------------------------------------------------------

``make crossings`` at commit f3f58c2 (runs/crossings.txt; schematic, with the
extracted core) found two failures that the four sign-off corners do not show.
At ss, 105 C, 1.98 V the chopped gain at gain 400 is 376.7 (379.0 when the
same waveforms are averaged over the 4 chopping periods that the gain bench now
uses). An operating point
of the operating bench's netlist there (signoff sim operating at ss_hot with
vdd = 1.98) puts the outer NMOS cascodes in triode, 0.06 V across them against
0.13 V of vdsat. Cause: their gate, ncas2, is a current from an lvt PMOS
(Mnc) into a resistor string to ground; with ncas2 near 1.43 V that PMOS is out
of saturation at 1.62 V, so ncas2 climbs to 1.67 V at 1.98 V, while the
first-stage outputs, which the output NMOS devices' vgs sets, stay near 0.94 V.
The common-mode phase margin is 22.6 degrees at ff, 105 C, 1.62 V with low
resistors and capacitors, 42.1 degrees at ss, 105 C with low passives and 58.5
degrees at fs, 27 C, against 89 to 114 degrees at the sign-off corners (design
review RC2, RC7 and RV9).

ncas2 is now a diode stack that refers the outer cascodes' sources to the
first-stage output level: a replica of the output device (Mor, 1.5/1.5) at
about 0.3 times its current density, which sits 0.15 to 0.2 V under the
first-stage outputs, and on it a replica of the outer cascode (Mn2r, 14/2) at
their current density. A low-vdsat mirror of lvt PMOS devices (80/2) feeds
the stack with 5 uA and keeps 0.14 V across its output device at ss, 105 C,
1.62 V; at -40 C and 1.62 V it leaves saturation, which only lowers ncas2 and
widens the outer cascodes' margin. ncas, the inner cascodes' gate, has a
saturated source of its own (Mnc on pbias) into a denser diode (4/2) over 37
string units, about 1.5 times the sinks' degeneration drop, so the folding
nodes follow the resistor corner. Over the supply the outer cascodes' sources
now move by 15 to 45 mV instead of 170 mV; every cascode, sink and load of the
first stage keeps at least 52 mV over vdsat at 1.62 and 1.98 V, 105 and -40 C
(``make margins``, runs/margins.txt, commit e89ae32; schematic, with the
extracted core); the gain at gain 400 at ss, 105 C, 1.98 V is 400.15 (signoff
sim gain, same view). The outer cascodes' offset term (the budget's own patch
at tt, mismatch off) fell from 10.7 to 7.4 uV at 3 sigma, as their sources now
see more of the inner cascodes' output resistance.

With the new ncas node at a higher impedance, the common-mode swing of the
folding nodes reached the inner cascodes' gates, and at ff, 105 C, 1.62 V with
low passives the common-mode margin fell from 22.6 to 18.9 degrees; a
common-mode ring after the start then lasted about 11 us and put the gain at
410.3. A 1 pF MIM capacitor on ncas (Cncas) holds that node, which gave
24.8 degrees and a gain of 400.09 there. The common-mode loop itself is the
subject of the next note.

One common-mode loop
--------------------

The common-mode loop was a fast path, a slow integrating trim and two clamps,
and its margin followed the passives' corner (previous note). It is now one
loop, sensed at the string's centre. A degenerated PMOS pair (Mca, Mcb)
compares the centre with vpcm. One copy of each side's current goes straight
into the sinks' gate node nsink (Mny), and cascoded copies of both sides charge
Cx (9.8 pF) at node x, whose voltage drives a small transconductor (Mkx with
Rkx) into nsink as well. The common-mode Miller capacitors (Cma, Cmb) are
driven by a source follower of the centre (Mfb), so above a few megahertz the
loop gain is the ratio of these capacitors to the differential Miller
capacitors and the loop crosses over where the output stage rolls off. A
replica of GM2 at a tenth of its size on GM2's tail node (ptail) pulls a
mirrored current from nsink, so the sinks follow GM2's tail current and lose
GM2's share when both outputs sit at the supply (design review DR12). The
common-mode margin is 95.3 to 104.1 degrees at the four corners and six
crossings (stability bench, commit 4f88c50, schematic with the extracted core),
and the bench prints each loop's least phase above unity gain.

Building it met these failures (operating points of the operating bench's
netlist in ngspice, and the benches named, at commit 4f88c50 or the steps
before it, schematic with the extracted core):

- With an lvt 2/2 Mkx the body effect and a W/L of 1 gave it 0.73 V of vgs,
  so x sat at 1.32 V at fs, 105 C, 1.62 V, where Mpy leaves saturation (design
  review RM1). Mkx is now lvt 8/1, which holds x at 0.82 to 1.16 V, and the
  integrator's cascodes are regular-vt devices so that x keeps room down to
  about 0.5 V.
- The first clamp on x, an lvt PMOS pair at 4/1 in moderate inversion, leaked
  1.24 uA at fs, 105 C, 1.62 V and put the centre 52 mV off. The clamp is now a
  weak-inversion reference (Mxr, 64/2) and clamp (Mxc, 32/2) set from a copy of
  Mkx and Rkx, and leaks at most 0.22 uA with 3 % strong sinks. Its feed leaves
  saturation at 1.62 V, where its current falls from 9.5 to about 8 uA, which
  was accepted because Mpy's own range ends near the same level there.
- The clamp did not remove the common-mode dip after a release from both
  outputs held at the supply (RM3). With x held by a source at its operating
  point the dip was the same (0.069 V at tt) and the overshoot gone, so the dip
  comes from the first stage, whose outputs slew back from the supply while
  the sinks are near triode, and the overshoot from x integrating down during
  the dip. Limiting the integrating current at large error, or the first
  stage's rise, was not tried. The normal enable from reset stays within 0.515
  and 0.880 V at tt, ss_hot and ff_hot_low.
- The stability deck first masked the phase below unity gain with +1000
  degrees, but the differential loops' unwrapped phase reaches -1254 degrees at
  10 GHz, so both were called conditionally stable. The mask is now 1e6.
- With the centre held exactly at vpcm, the old level shift gave an output
  common mode of 0.764 V at ff_hot_low (RM4). The level shift is now 25 string
  units, which puts it at 0.786 to 0.825 V at the operating points of the ten
  cases.

Wider PMOS cascodes for the offset at ss_cold
---------------------------------------------

The offset row at ss_cold read -30.8 to +42.4 uV at gain 400 on the new bias
(signoff sim offset at ss_cold, 10 samples, schematic with the extracted core),
so it passed or failed with the mismatch draw. The PMOS cascodes move their
sources, the chopper B node over the loads, by their threshold mismatch, and
the loads turn that into an unchopped current through their output
conductance, which is largest at ss_cold. Longer loads do not help in this
kit: L = 8 and 16 fall in one model bin of the lvt PMOS whose output
conductance does not depend on L (3.59 against 3.54 uS at ss_cold). The load's
conductance does fall with the voltage across it, 3.6 uS at 0.305 V and 1.9 uS
at 0.35 V. The cascodes are now 400/4 in two fingers, which lowers their vsg by
35 mV and leaves the loads 0.336 V (2.28 uS), and halves their mismatch
variance. The cascode's sensitivity at ss_cold fell from 13.0 to 8.7 uV per mV
and its term from 21.2 to 10.1 uV at 3 sigma (tools/variant.py with the
budget's cascode patch, offset bench at ss_cold with mismatch off, before and
at commit 89880b3, schematic with the extracted core). With the earlier common-mode loop
one finger cost 3 degrees of common-mode margin at ss_hot (stability bench) through the doubled drain junction at the
first-stage outputs; two fingers sharing a drain restored it. The worst
saturation margin of the first stage stays at 52.1 mV (``make margins``).

Removing the chopper switches' mismatch from single samples at ss_cold moved
them by up to 25.5 uV, so at ss_cold the chopper A and B switches carry more
of the offset than the cascodes: a 2 mV gate shift moves the residual by 0.7
to 1.2 uV per mV a switch there, against about 0.03 at tt, where the budget is
taken. Their low overdrive when cold is the likely cause. With the new
common-mode loop and the wider cascodes the row reads -21.1 to +31.5 uV at gain
400 and -21.5 to +34.0 uV at gain 100 at ss_cold (same bench, commit
d65ceef, and again in the clean-clone CI run at commit 510b819).

Gain and offset benches still settling in their windows
-------------------------------------------------------

The gain bench averaged the last 16 chopping periods (4 us) of each 10 us
field level, so a gain-400 level had only 6 us, 4 loop time constants at
ss_hot (105.5 kHz), to settle before its window. Measured again from the
waveforms of the clean-clone CI run at commit 9eb0079, the gain at gain 400
at ss_hot is 397.0 over 16 periods, 399.8 over 8, 400.4 over 4 and 400.7 over
2, while the model bench's transistor run, extrapolated to its settled value,
gives 401.8; tt moves from 401.6 to 402.3 and gain 100 by under 0.01 %. The
bench now averages 4 periods, which leaves 9 us, 6 time constants, and no
extra simulated time.

The offset bench has the same cause at ss_cold. Sample 7 of the clean-clone
run's offset at ss_cold, averaged a chopping period at a time, still moves from
-25 to -17 uV across the gain-400 window (8 to 10 us), because the channel
starts from its static phase with the outputs at the rail and recovers with a
time constant of about 1.1 us there. Averaging 4 periods in place of 8 moved
that sample from -18.0 to -23.6 uV and the corner's 3 sigma figure from
38.7 to 48.6 uV (``make offset-samples`` at commit 14932b6, a change that was
withdrawn). ``make offset-settling`` runs the ss_cold offset with the range
change at 10 us, as in CI, and at 14 us (runs/offset_settling.txt, commit
2a2d4ab): the gain-400 figure, mean +/- 3 sigma of the 10 samples, is -30.2 to
+38.7 uV at 10 us and -22.1 to +33.9 uV at 14 us, and the gain-100 figure
-23.6 to +34.0 and -23.3 to +33.1 uV. The CI figure at ss_cold therefore
carries up to about 8 uV of start-up residue and reads high; a longer bench
does not fit the CI time, so the bench keeps 10 us and the record stands
beside it.

CI over its CPU budget
----------------------

The clean-clone run of ``.ci/run`` at commit 989c765 took 198.9 CPU minutes,
over the 180 asked for, where the run at commit 9eb0079 with nearly the same
benches had taken 179.3; the unchanged benches ran 15 to 29 % longer in the
later run, so the machine's speed moves the figure by more than the margin.
Most of the time goes to the clock edges: a 2 ns maximum step in place of 1 ns
(function, gain, bandwidth, start-up and linearity at tt, ``signoff sim`` at
commit 7f1fd88, schematic with the extracted core) moved the figures by under 0.1 % but took each run from 155 to
120 s (function), 273 to 226 s (gain), 218 to 187 s (bandwidth), 727 to 711 s
(linearity) and 397 to 421 s (start-up), against run N's own times on a busier
machine, and was not kept. The larger cuts are starts that do not rail the
outputs, since the offset, gain and bandwidth benches spend their first 6 to
8 us recovering from the static phase's rail, and shorter gain-100 levels.
The clean-clone run at commit c5fbe90, with the same benches, took 167.5 CPU
minutes. The item is open.

With the balanced reset the benches were shortened (gain 29 us, bandwidth
25.5 us, function 21 us, start-up 24 us, supply 5 us, offset 12.06 us) and
every transient bench now steps at most 2 ns, which took 10 to 16 % off each
run at tt. The crossings then became rows, and the clean-clone run at commit
510b819 took 252.2 CPU minutes and 2317 s on 8 cores with every row met
(README, run C). Its largest parts were the offset bench (67.7 minutes over
40 runs), linearity (55.8 over 4 runs) and start-up (26.0); the crossings'
function and gain rows added 31.9. Each run took about 1.5 times as long with
8 runs at once as alone, so the figure also depends on how many run together.
Two attempts to shorten the offset bench did not hold: with the gain-400
window 4.25 us after the release in place of 7.75 us, single samples at
ss_cold moved by up to 3.5 uV against a bench with the window 11.75 us after
the release (before the new common-mode loop), and by up to 2.7 uV with it,
against under 0.8 uV for the present bench (``make offset-settling``). A sine
clock of the same frequency removed the clock's breakpoints and cut the
function bench by 38 %, but the sequencer then saw its edges only at the next
time point, which moved the field read back by 0.17 % with the step, so it
was not kept. The linearity bench's points keep the 7 loop time constants of
design review DR10. The item stays open.

Offset budget copies stopped at the extraction of gm_core
---------------------------------------------------------

``make offset-budget`` failed in every copy that shifted a device of gm_core:
the copy's ``make all`` extracts the drawn gm_core and compares it with the
patched schematic, and LVS rejects the shifted device. The budget runs the
schematic view of every cell, so tools/variant.py now builds only the
netlists and the sequencer for a schematic run; the budget then ran all 32
groups (runs/offset_budget.txt, commit 7213f32).


Reset railed both outputs
-------------------------

The first reset held bias and sense in phase 0 with the loop closed and
unchopped. In that static phase the core's offset and the plate's own 2 mV sit
inside the loop at full gain, so the outputs went to twice full scale, and
every transient bench spent 6 to 8 us of each run recovering. On entry the
asynchronous clear also moved bias and sense at the same instant, which broke
the clock of non-overlap between a sense change and a bias change.

Two literal fixes failed in trial runs on copies of the channel (schematic
with the extracted core, at tt). Opening the sense gates and closing the
shorts left GM1's gates floating once the shorts ran with the count, and with
the count stopped the common-mode loop held both outputs at the supply
(centre 1.798 V). Keeping the static phase 0 with the shorts closed still
railed the outputs with mismatch: the stability bench's operating point at tt
gave an output difference of up to 1.4 V (sigma 739 mV over its samples).

The reset now closes the sense gates of phases 0 and 2 together once bias
has returned to phase 0, which ties both of GM1's inputs to the plate's sense
common mode, and keeps the count, the choppers, the feedback selects and the
slot-0 shorts running. The offsets are then chopped as in operation and leave
as ripple, and the outputs rest balanced: -0.7 to +10.7 mV of difference and a
common mode of 0.74 to 0.79 V over three mismatch samples at tt. GM2's short
is kept to slot 0 because a short held for the whole reset divides the
feedback by about five, too little to pull a railed output back at ss_cold.
On entry the sense gates open at once, bias holds over the first falling edge
of clk and returns to phase 0 on the second, and the crossed sense closes 1.5
clocks after bias moved; release waits for the count to start slot 0 of
phase 0. The logic bench checks both orders, and the planted fault
sequencer_bias_rising is still caught by it. With the balanced start the
transient benches were shortened (gain 29 us, bandwidth 25.5 us, function
21 us, start-up 24 us, supply 5 us, offset 12.06 us) and the project row
enable holds the time from en's rise to an output within 4 mV of its settled
value at +10 mT: 4.56 us at tt (``signoff sim signoff/hall_fe.toml function
--corner tt`` on the merge of the reset, schematic with the extracted core).
