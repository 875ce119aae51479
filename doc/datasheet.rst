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
     - low holds the sequencer in reset with the amplifier closed and
       unchopped in phase 0; must be released by a register on the rising
       edge of clk (the RTL has no reset synchroniser)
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

While en is low the counter stays at zero, sense[0] and bias[0] are on, the
feedback follows range_s in its straight phase and nothing is chopped, so the
amplifier sits closed in static phase 0. A change of the range pin reaches the
feedback switches at the next k = 0, 2 to 34 clocks later.

The sequencer is routed with the kit's stock OpenROAD flow on sky130hd
(``make flow``), timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 5 % derate.

Electrical characteristics
--------------------------

Every figure below comes from ngspice runs of the transistor-level channel in
which gm_core and rstring are extracted from their layouts (capacitance only,
reduced view) and every other cell is its schematic with junction areas and
estimated wire loads. The runs are:

- K: the clean-clone run of ``.ci/run`` at commit 9eb0079 (``signoff run`` on
  every configuration), which ended with SIGNOFF PASS for hall_fe, gm_core and
  rstring;
- L: ``make offset-samples`` at commit OFFSETCOMMIT (``runs/offset_samples.csv``),
  10 fixed-seed mismatch samples at each corner, with the offset bench's
  measurement window of 4 chopping periods;
- M: ``signoff sim signoff/hall_fe.toml linearity`` at the four corners at
  commit OFFSETCOMMIT, with points of 11.5 us (gain 400) and 3.5 us (gain 100).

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
