Hall front end (hall_fe)
========================

``hall_fe`` is the Hall-effect current and rotor-position channel of a
motor-control microcontroller, at transistor level on SKY130 with 1.8 V devices
only. It biases a four-terminal Hall plate with a spinning current of 0.4 mA,
reads its Hall voltage with a chopped current-feedback instrumentation
amplifier, and drives a differential output of +/-0.4 V full scale around
0.8 V into the 10 pF sampling load of an ADC. The range pin selects gain 400
(+/-25 mT full scale) or gain 100 (+/-100 mT). The channel runs from 1.62 to
1.98 V over -40 to 105 C and needs a 64 MHz clock and a 10 uA reference
current. There is no trim.

The plate is spun at 4 MHz. The spinning matrix flips the sense polarity on
every other phase, so the Hall voltage reaches the amplifier as a 4 MHz square
wave while the plate's own offset stays at DC. GM1 senses the plate and GM2
senses the output through the RF/RG string behind its own input chopper. Both
feed one folded cascode, in which two current choppers demodulate the summed
currents, so the Hall signal returns to DC and the plate and amplifier offsets
leave as triangular ripple at 4 MHz. The gain is Av = (Gm1/Gm2)(1 + 2RF/RG)
with GM1 and GM2 identical and drawn as one common-centroid array.

The output common mode is set by one loop that holds the string's centre at
vpcm, the plate's sense common mode, so the outputs sit at about twice vpcm
after a level shift in the string. A degenerated PMOS pair drives the
common-mode sinks of the first stage directly and through an integrator, and
common-mode Miller capacitors driven from a follower of the centre make the
loop cross over where the output stage rolls off, so its phase margin does not
depend on the resistor and capacitor corners. In reset the loop stays closed
and chopping with GM1's inputs joined, so the outputs rest balanced near the
common mode and a start from reset needs no recovery from the rails.

Block diagram
-------------

::

   iref 10 uA -> bias ---------------------------------------- biases, vpcm, level-shift current
   vdd -> plate_drive (0.4 mA) -> spin_matrix <-> pa pb pc pd (plate)
                                      | sense +/-
   clk, en, range -> sequencer        v
     bias[3:0] sense[3:0] ------> gm_core: GM1 ---+
     fb400/fb100[1:0] shorted ---> chop_fb -> GM2 -+--> fold_cascode (choppers A, B) -> out_stage + CMFB -> outp, outn
     chop_out ------------------------------------^                                       |
                                     chop_fb <-- taps t400, t100 <-- rstring (half sinks) <-+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - 64 MHz clock, CMOS levels
   * - en
     - input
     - low holds the sequencer in reset: bias in phase 0, both of GM1's
       inputs on the plate's sense common mode, the loop closed and chopping,
       so the outputs rest balanced near the common mode; must be released by
       a register on the rising edge of clk (the RTL has no reset
       synchroniser)
   * - range
     - input
     - 0 selects gain 400, 1 selects gain 100; asynchronous, taken at the
       start of the next spinning period
   * - iref
     - input
     - 10 uA into the pin, sunk by an NMOS diode
   * - pa, pb, pc, pd
     - analog
     - the plate's terminals in ring order, 0 to 1.2 V
   * - outp, outn
     - output
     - differential output, 0.8 V common mode, +/-0.4 V full scale into
       10 pF per side

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Clock frequency
     -
     - 64 MHz
     -
   * - Reference current into iref
     -
     - 10 uA
     -
   * - Load on each output
     -
     - 10 pF
     -
   * - Plate
     -
     - 2 kohm an arm, 4 uV/G at 0.4 mA
     -

Characteristics are given at four corners, each with its own supply,
temperature and passive corner:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 105 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C
     - low

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) counts a 5-bit k on clk. A spinning phase
h = k[4:3] lasts 8 clocks (125 ns), so the four phases take 500 ns and the
chopping period is 250 ns (4 MHz). Slot 0 of each phase is the clock of
non-overlap, in which both GM inputs are shorted.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Output
     - Active
   * - sense[h]
     - slots 1 to 7 of phase h
   * - fb400[h mod 2], fb100[h mod 2]
     - slots 1 to 7 of phase h, in the selected range
   * - shorted
     - slot 0
   * - bias[h]
     - from the falling edge of clk in slot 0 of phase h to the falling edge
       in slot 0 of phase h+1
   * - chop_out
     - h mod 2, changing at the rising edge that starts slot 0
   * - range_s
     - range through two flops, taken at k = 0 inside a shorted slot

While en is low, bias stays in phase 0, sense[0] and sense[2] are closed
together so that both GM1 inputs sit on the plate's sense common mode, and the
count, chop_out, the slot-0 short and the feedback selects keep running, so the
loop stays closed and chopping and the outputs rest balanced. A change of the
range pin reaches the feedback switches at the next k = 0, 2 to 34 clocks
later.

The sequencer is routed with the kit's stock OpenROAD flow on sky130hd
(``make flow``), timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 5 % derate.

Electrical characteristics
--------------------------

Every figure below comes from ngspice runs of the transistor-level channel in
which gm_core and rstring are extracted from their layouts (capacitance only,
reduced view) and every other cell is its schematic with junction areas and
estimated wire loads. The runs are:

- C: the clean-clone run of ``.ci/run`` at commit 510b819 (``signoff run`` on
  every configuration), which ended with SIGNOFF PASS for crossings, gm_core,
  hall_fe and rstring.

The same run holds the rows of signoff/crossings.toml at the six crossings of
the ranges (ff, 105 C, 1.62 V and ss, 105 C, 1.62 V with low passives; ss,
105 C, 1.98 V and ff, -40 C, 1.98 V with high passives; sf and fs at 27 C,
1.8 V): field read back 10.11 to 10.24 mT, gain 401.4 to 402.8 and 100.7 to
100.9, output common mode 0.782 to 0.821 V, enable 3.93 to 6.32 us, phase
margins at least 86.1, 74.8 and 95.1 degrees (gain 400, gain 100, common
mode) and plate current -0.26 to +0.07 %. The README gives every crossing.

Offsets are referred to the plate's sense terminals. Offset rows give the mean
plus and minus 3 sigma of the 10 samples, the form in which the specification
sets them.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Field read back at +/-10 mT, gain 400 (mT)
     - 9 to 11
     - 10.19
     - 10.09
     - 10.13
     - 10.22
     - C
   * - Gain, gain 400
     - 392 to 408
     - 402.8
     - 400.9
     - 403.0
     - 402.4
     - C
   * - Gain, gain 100
     - 98 to 102
     - 100.77
     - 100.91
     - 100.81
     - 100.61
     - C
   * - Residual offset, gain 400, mean +/- 3 sigma (uV)
     - +/-40
     - -10.9 to +21.0
     - -17.8 to +21.3
     - -21.1 to +31.5
     - -5.8 to +15.9
     - C
   * - Residual offset, gain 100, mean +/- 3 sigma (uV)
     - +/-40
     - -17.0 to +27.8
     - -21.2 to +26.4
     - -21.5 to +34.0
     - -12.3 to +22.5
     - C
   * - Output chopping ripple, largest of 10 samples (mV peak to peak)
     - stretch, at most 150
     - 140
     - 92
     - 170
     - 206
     - C
   * - -3 dB bandwidth, gain 400 (kHz)
     - at least 100
     - 146.3
     - 107.6
     - 146.4
     - 196.6
     - C
   * - -3 dB bandwidth, gain 100 (kHz)
     - at least 400
     - 689
     - 496
     - 668
     - 946
     - C
   * - Nonlinearity, gain 400 (%FS)
     - at most 0.5
     - 0.012
     - 0.029
     - 0.001
     - 0.027
     - C
   * - Nonlinearity, gain 100 (%FS)
     - at most 0.5
     - 0.007
     - 0.013
     - 0.008
     - 0.013
     - C
   * - Input noise at 4 MHz, gain 400 (nV/rtHz), estimate from .noise, unchopped, one phase
     - at most 30
     - 23.0
     - 27.9
     - 19.1
     - 18.9
     - C
   * - Input noise at 4 MHz, gain 100 (nV/rtHz), estimate as above
     - at most 30
     - 23.0
     - 27.9
     - 19.1
     - 18.9
     - C
   * - Output common mode (V)
     - 0.75 to 0.85
     - 0.811
     - 0.803
     - 0.807
     - 0.814
     - C
   * - Phase margin, gain 400, one static phase (deg)
     - at least 60
     - 86.9
     - 87.2
     - 87.5
     - 86.6
     - C
   * - Phase margin, gain 100, one static phase (deg)
     - at least 60
     - 77.6
     - 78.5
     - 80.1
     - 76.5
     - C
   * - Phase margin, output common mode (deg)
     - at least 60
     - 99.9
     - 100.6
     - 102.2
     - 100.6
     - C
   * - Start-up, from the supply ramp's end (us)
     - at most 25
     - 4.24
     - 5.73
     - 4.08
     - 2.89
     - C
   * - Plate current against 40 x iref (%)
     - -1 to +1
     - -0.17
     - -0.20
     - -0.29
     - -0.14
     - C
   * - Model gain against the transistors, gain 400 (%)
     - -1 to +1
     - 0.08
     - 0.40
     - 0.03
     - 0.12
     - C
   * - Model gain against the transistors, gain 100 (%)
     - -1 to +1
     - 0.02
     - 0.11
     - -0.00
     - 0.06
     - C
   * - Supply current on vdd: the analog channel with the plate bias and the
       switch drivers inside its cells, without the sequencer's logic and the
       current into iref (mA)
     - at most 2.2
     - 1.537
     -
     -
     -
     - C

The offset bench releases the channel from the balanced reset with both
outputs at the common mode and averages 4 chopping periods, 7.75 us after the
release at gain 400. At ss_cold a bench with both windows twice as far from
the release and the range change moves no sample by more than 0.72 uV at
gain 400 and 0.31 uV at gain 100 (``make offset-settling`` at commit
510b819, runs/offset_settling.txt), so the figures above are settled.

The stretch rows of the specification are not met: the offset is within
+/-20 uV at no corner (+34.0 uV at the worst, run C) and the differential
chopping ripple reaches 206 mV peak to peak in one sample (run C) against
150 mV. The ripple is the chopped offset of the plate and of the first stage,
integrated over half a chopping period, so it grows with the sample's
mismatch.

Sequencer timing, from the routed sequencer (``make flow``, run C), has a
worst setup slack of 0.457 ns and a worst hold slack of 0.141 ns over the slow
and fast corners with a 5 % derate, and no routing or DRC violation. The
sequencer's bench around the real-number model and its reset test in Icarus
report no failed check and no unknown output (run C).

Real-number model
-----------------

``model/hall_fe_model.sv`` is a real-number SystemVerilog model of the channel
for Icarus, driven by the sequencer's outputs. It carries the spinning plate,
GM1 and GM2, the folded-cascode integrator, the output pole, the string's taps
in each range, the chopped offset as triangular ripple, the residual offset
and clipping at the supply. Its parameters come from the model bench, which
simulates the transistor-level blocks at the same corner (Gm1 and Gm2 of
gm_core, the string's two ratios, the open-loop gain and gain-bandwidth of the
core in static phase 0, the core's offset and the chopped channel). The model
and its parameters are described in the document Real-number model. Its gain
agrees with the transistors within 0.40 % at every corner (run C, rows above).
The model has no noise, no mismatch and no nonlinearity other than clipping.

The long records are made on the model with the parameters at tt
(``tests/cases/model_params_tt.txt``, from ``make model-params``) and kept under
``runs/`` (``make model-records``, commit 774b932):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Record (model)
     - Gain 400
     - Gain 100
   * - Nonlinearity over full scale, 101 fields over twice full scale
     - 0.0005 %FS
     - 0.0004 %FS
   * - Output at twice full scale (differential)
     - -0.813 / +0.820 V
     - -0.815 / +0.817 V
   * - Settling to 0.4 mV after a range change into this range
     - 6.37 us
     - 1.77 us
   * - Recovery from twice full scale
     - 7.80 us
     - 1.71 us
   * - Field step, 10 to 90 % time
     - 2.27 us
     - 0.52 us
   * - Output ripple, peak to peak (plate offset only)
     - 54.2 mV
     - 58.0 mV

The model clips only at the supply, so it shows no clipping at twice full scale
and its recovery from overload is a linear step; the transistors' output stage
is not modelled there. A range change reaches the feedback switches 279 to
387 ns after the pin moves in these records, at the next k = 0.

Layout
------

gm_core (GM1 and GM2 as 16 interleaved unit devices in a common-centroid array
with dummies, 100 um by 76 um) and rstring (230 res_high_po units with the RG
units at the centroid, 135 um by 169 um) are drawn by Magic Tcl scripts and
pass Magic's and the kit's KLayout DRC with no error and LVS (run C). Their
block rows hold on the extracted netlists at tt, ss_hot and ff_cold: Gm1/Gm2
within 0 % at 1 kHz and -0.0008 to -0.0006 % at the 4 MHz chopping frequency,
where the extracted coupling acts, and the string's ratios within +0.02 to
+0.18 % of 400 and 100 (run C). The document Layout of gm_core and rstring gives the floorplans.

.. image:: gm_core.png
   :width: 45 %

.. image:: rstring.png
   :width: 45 %

Open items
----------

These items are not met or not built, and are printed by CI from
``signoff/pending``:

- The offset budget's PMOS cascode term is 10.1 uV at 3 sigma at ss_cold and
  the outer NMOS cascodes' 7.4 uV at tt, against 10 uV each; at ss_cold the
  chopper switches carry more of the offset than either.
- After a release from both outputs held at the supply, the output common
  mode dips to 0.037 to 0.109 V and overshoots to 0.81 to 1.09 V before it
  settles; the start-up row is met and the enable from reset stays within
  0.515 and 0.880 V.
- The project's CI run took 252.2 CPU minutes, against its budget of 180.

Plots
-----

The plots are drawn by ``tools/datasheet_plots.py`` (``make datasheet-plots``)
from the records under ``runs/``; the layout pictures above come from the GDS
(``make png``).

.. image:: datasheet_transfer.png

The transfer curve in both ranges over twice full scale and its deviation from
a line fitted over full scale (model, parameters at tt).

.. image:: datasheet_steps.png

Field steps in both ranges, the output averaged over each chopping period
(model, parameters at tt).

.. image:: datasheet_ripple.png

The differential output ripple over one spinning period at zero field, with
only the plate's offset chopped (model, parameters at tt).

.. image:: datasheet_offset.png

The residual offset of the 10 mismatch samples at each corner in both ranges
(run L), against the +/-40 uV limit.

.. image:: datasheet_noise.png

The largest input-referred noise contributions at 4 MHz, gain 400, ss_hot
(``make dr4`` at commit 16f02db, an estimate from .noise on the unchopped chain
in static phase 0; gm_core's devices carry their extracted names).
