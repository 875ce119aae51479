Design review
=============

The plan of the Hall front end was read against the specification before any
design work. Each finding below gives the failing case, its severity, the fix
that the design carries, and the test or run that covers it. The runs named in
the last column are make targets whose records are kept under ``runs/``, with
failures kept as well. Their results are in `Recorded runs`_.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A 0.15 uA imbalance of the first-stage PMOS loads stays at DC and
       gives 0.4 to 0.5 mV of input offset at gain 400.
     - serious
     - A second current chopper (B) at the PMOS cascode sources, so the load
       mismatch is chopped. The cascodes themselves are not chopped. The plan
       asks for at least 1 Mohm at the folding nodes, which the first cut does
       not reach (an estimate from the output conductances of the GM drains and
       sinks gives about 0.1 Mohm), so their mismatch is
       a suspect for the open offset rows.
     - ``make dr1``: offset at tt with mismatch off, one load 1 % wider; the
       residual must move by less than 1 uV.
   * - DR2
     - A level-shift sink at the string centre puts 3.5 mV across each tap
       section, so a section mismatch of 0.5 to 0.8 % gives 53 to 86 uV at
       gain 100.
     - serious
     - Two half sinks at t100p and t100n, swapped on chop_out. No DC flows in
       the tap sections, and the sinks' own mismatch leaves as ripple.
     - ``make dr2``: offset at tt, gain 100, mismatch off, one t100-to-centre
       section 1 % longer; the residual must move by less than 1 uV.
   * - DR3
     - A slot-0 sample held on GM1 catches part of the bias step and the sense
       switches' injection, and all four phases rectify it into one sign.
     - serious
     - Slot 0 shorts the inputs of GM1 and GM2 instead of holding them. The
       bias rotates on the falling clock edge inside slot 0, and chop_out
       changes at the rising edge that starts slot 0.
     - ``make dr3``: offset at ff_cold and ss_cold with about 50 ps added to
       the bias drivers and, separately, to the sense drivers; the residual
       must move by less than 2 uV.
   * - DR4
     - Split tails and a low Gm at 105 C with high resistors put the input
       noise at 31 to 33 nV/rtHz.
     - serious
     - One tail for each GM pair with a resistor in series with each source,
       so tail noise is common mode.
     - ``make dr4``: noise at ss_hot in both ranges with the noise of each
       device printed.
   * - DR5
     - With both outputs near the supply, GM2 runs out of headroom and the
       channel holds a stable wrong state.
     - serious
     - The common-mode feedback acts on the first-stage sinks. A high clamp
       switches off its share of them, about 85 uA of the 120 uA a side at tt,
       once the centre passes vclamp (about 0.29 V above its normal level),
       which frees the outputs.
     - ``make dr5``: start-up with both outputs at the supply at ss_cold and
       ff_cold.
   * - DR6
     - Shorting slot 0 leaves 7/8 of the loop's GBW, so at ss_hot the
       bandwidth falls under both rows.
     - serious
     - GBW of about 80 MHz at tt in one static phase (0.4 pF Miller
       capacitors with Gm of 0.38 mS).
     - ``make dr6``: bandwidth at ss_hot in both ranges.
   * - DR7
     - The chopped offsets are about 8 mV at 3 sigma, so the ripple is about
       0.5 V and the ss_cold swing needs 0.40 to 1.04 V.
     - minor
     - Ripple and swing are budgeted from the kit's mismatch constants. The
       150 mV stretch row is expected to stay unmet without a ripple
       reduction loop, which the specification does not ask for.
     - The ripple figure of the offset bench over its mismatch samples: 9 to
       250 mV in the sign-off run (commit dbc3acd), over the 150 mV stretch
       row in 7 of 40 samples.
   * - DR8
     - A fixed level shift puts GM2's input 70 to 120 mV away from GM1's, a
       Gm1/Gm2 error of 0.1 to 0.3 %.
     - minor
     - The common-mode feedback holds the string centre at vpcm, the average
       of the plate's two bias terminals, which is GM1's input common mode.
       The half sinks carry vpcm over a replica of RF, so the outputs land
       near the plate's high terminal.
     - The operating bench prints GM1's and GM2's input common modes, the
       output common mode and Gm1/Gm2 in static phase 0 at every corner;
       ``make dr8`` runs it at 1.62, 1.8 and 1.98 V, then the block bench of
       the drawn gm_core at the same corners and supplies with its inputs at
       0.41 and 0.45 V, the range of common modes that the operating bench
       prints, for Gm1 and Gm2 each (``runs/dr8.txt``, commit 52cdaa1): the
       two pairs' common modes within 24 mV of each other, Gm1/Gm2 within
       -0.60 to +0.04 % in the channel, and Gm1 and Gm2 from 0.259 mS
       (ss_hot) to 0.334 mS (ff_cold).
   * - DR9
     - In a static phase nothing cancels the plate's 2 mV, so the noise and
       stability benches sit at twice full scale.
     - minor
     - Both benches apply the field that cancels the plate's offset.
     - Both decks print the differential output of their operating point,
       which must stay under 40 mV.
   * - DR10
     - 4.4 us a point is 3 loop time constants at gain 400 at ss_hot, which
       leaves about 2 % of full scale on the first point.
     - minor
     - At least 7 loop time constants a point. Each point averages its last
       2 chopping periods (one spinning period); before that a gain-400 point
       settles for 11 us, 7.3 time constants at ss_hot (105.5 kHz), and a
       gain-100 point for 3 us, 9 time constants there (481 kHz).
     - ``make dr10``: linearity at ss_hot with 12 and 18 us gain-400 points,
       run at commit b7b8d5d (runs/dr10.txt, schematic with the extracted
       core): 0.0230 and 0.0154 %FS at gain 400, 0.0161 and 0.0199 %FS at
       gain 100, so under 0.01 %FS of the CI figure is settling. The earlier
       10 us points (8 us of settling, 5.3 time constants) read 0.0896 %FS.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The output common mode was 4/9 of the supply, 0.72 to 0.88 V, and no
       row checked it.
     - serious
     - The common mode now follows the plate's bias terminals instead of the
       supply (vpcm is their average, and the outputs sit near twice vpcm).
     - The project row ``vcm`` holds the function bench's ``vcm_v`` within
       0.75 to 0.85 V at every corner.
   * - 2
     - A common-mode range of 50 uA only balances the deficit with both
       outputs at the supply, so a few percent of sink mismatch keeps the
       channel latched.
     - serious
     - The high clamp switches off the common-mode share of the first-stage
       sinks, about 85 uA a side at tt, and the slow centre trim adds about
       5 uA. Both act ahead of chopper A, so their mismatch is chopped.
     - The startup bench from both outputs at the supply, at every corner. The
       same start with 10 fixed-seed mismatch samples at ss_cold and ff_cold
       is the row ``startup_mismatch`` of tests/cases/startup_mismatch.toml
       (``make startup-mismatch``, too long for CI): at commit f3f58c2 every
       sample settled within 3.35 to 5.02 us (runs/startup_mismatch.txt,
       schematic with the extracted core).
   * - 3
     - The gain-100 noise and stability benches could analyse the gain-400
       circuit, because range_s needs clock edges.
     - serious
     - The static benches drive the analog core's switch controls directly,
       with the feedback taps of the range under test.
     - The noise and stability benches print the low-frequency closed-loop
       gain of each range, held by project rows.

Findings of the review of the first circuit
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - Residual offset -199 to +147 uV at tt (10 samples), 4 to 7 times the
       row, from the unchopped cascodes.
     - serious
     - Chopper A between an inner NMOS cascode (chopped) and an outer one whose
       source sees megohms; chopper B at the PMOS cascode sources over L = 8
       loads; later (RC6) wider switches in chopper A and longer cascodes.
       The rows are met at all four corners, -30.2 to +38.7 uV at the worst
       (ss_cold, 10 samples, schematic, commit 99bf51e).
     - The offset rows at every corner (``signoff run``); ``make
       offset-budget`` records the budget by sensitivity (runs/offset_budget.txt,
       commit 7213f32, schematic): 26.2 uV at 3 sigma as a root sum over 32
       groups at gain 400, against 35.9 uV measured over 10 samples at tt.
       The largest terms are the PMOS cascodes (16.4 uV), the outer NMOS
       cascodes (10.6 uV), GM1 and GM2 (10.2 uV each) and the common-mode
       sink resistors (6.7 uV).
   * - RV2
     - 0.1 Mohm at the folding nodes and 0.32 Mohm under the PMOS cascodes,
       with 10 um2 lvt cascodes.
     - serious
     - No unchopped cascode sits over the folding node any more; the outer
       NMOS cascodes see the inner ones' output resistance and the PMOS
       cascodes (200 um2) see the long loads.
     - ``make offset-budget`` (cascode lines): 16.4 uV for the PMOS
       cascodes and 10.6 uV for the outer NMOS cascodes at 3 sigma, down from
       174 and 99 uV. The issue's aim of 10 uV each is not reached; the offset
       rows are met at every corner.
   * - RV3
     - Gain 368.1 at ss_hot: the cascodes near triode at 105 C and a loop gain
       of 17.
     - serious
     - Headroom for the three NMOS levels (first-stage outputs near 0.95 V),
       wider sinks and cascodes, long loads.
     - gain_g400, function, noise_range_g400 and stability_range_g400 at
       ss_hot: 395.5 (gain bench, schematic), 398.6 static. The pcas change
       of 2ed01e6 put the PMOS cascodes into triode at ss_hot (389.9 in its
       landing run); at 99bf51e 396.7 (signoff sim gain at ss_hot,
       schematic), with the cascodes 80 mV over vdsat.
   * - RV4
     - The stability bench kept a hand copy of hall_core.
     - serious
     - hall_core is hall_core_open with its loops closed, in the product
       netlist, and the bench instantiates hall_core_open.
     - The stability rows; ``runs/rv4.txt`` shows equal figures before and
       after the move.
   * - RV5
     - Plate current -2.8 % (ss_hot) to +4.3 % (ff_cold).
     - minor
     - Unit-finger output mirror and a long, cascoded NMOS reference mirror
       (design notes, Plate current off by -2 to +5 %).
     - Row ``plate_current`` (operating bench) at every corner. Over the
       supply the current still moves by about 1 % (``make dr8``); the cause
       is in the design notes (Plate current over the supply) and the item
       stays open.
   * - RV6
     - Output common mode 0.729 V at ss_hot.
     - minor
     - The v-to-i follower's headroom and the centred trim.
     - The vcm row at every corner.
   * - RV7
     - CI took 31 minutes on 8 cores before any layout.
     - minor
     - Transient benches at 1 ns maximum step with KLU and xtrtol 7 (0.64 of
       the CPU time), and the drawn cells simulated from a reduced extraction.
     - ``make speed``; ``runs/speed_check.txt``; the CI time in the README.
       The clean-clone run at commit 989c765 took 1778 s and 198.9 CPU
       minutes with the model, logic and flow benches added, over the 180
       CPU minutes; the item is open (design notes, CI over its CPU budget).

Review of the output-chopper change
-----------------------------------

The change that moved one chopper to the first-stage outputs was read against
the specification by a reviewer with no part in it, who ran the project's
benches on copies. Its faults and their answers:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC1
     - The swapped drain capacitance of the cascodes (100 fF at tt, 195 fF at
       ss_hot) acts as 1/(2 f C) across the Miller node: gain 386.9 at tt and
       367.3 at ss_hot.
     - serious
     - Both choppers back at low-impedance nodes, between two NMOS cascodes
       and at the PMOS cascode sources.
     - Gain bench at tt and ss_hot: 401.3 and 395.5 (schematic).
   * - RC2
     - The doubled common-mode sinks brought the common-mode loop close to
       oscillation at ff, 105 C, 1.62 V (35 degrees before the change).
     - serious
     - Not fixed: at that crossing the common-mode margin is still undefined
       in the stability bench (the phase falls past -180 degrees near 1 MHz
       with the loop gain near 100). Listed as open.
     - ``make crossings`` (stability at ff_hot_low).
   * - RC3
     - The output chopper's transmission gates were nearly off at ss_cold.
     - serious
     - Gone with RC1's fix: chopper A's NMOS switches sit near 0.7 V and
       chopper B's PMOS switches near 1.3 V.
     - The offset and function benches at ss_cold.
   * - RC4
     - Plan figures for the folding nodes and margins were off.
     - minor
     - The design notes give the simulated figures.
     - The operating bench prints the operating point.
   * - RC5
     - A chopped offset leaks into the residual at about 1.5e-3 at gain 100
       (8 mV in series with GM1 moved it by 12 uV), before and after the
       change.
     - minor
     - Not fixed yet; it enters the offset budget.
     - ``make offset-budget`` (GM1 and GM2 input pairs).

Review of the nested-cascode change
-----------------------------------

The change that put chopper A between two NMOS cascodes and chopper B at the
PMOS cascode sources was read by another reviewer with no part in it, who ran
the project's benches on copies, including knock-out runs that turned the
mismatch of one group off in one 10-sample seed. Its faults and their answers:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RC6
     - The PMOS cascodes' sources see about 0.27 Mohm, not megohms, because the
       L = 8 loads keep only 86 mV over vdsat at tt and 58 mV at ss_cold. A
       3 mV shift on one cascode moves the residual by 15.9 uV per mV at tt,
       about 17 uV sigma of the measured 20 uV; in one seed the cascodes carry
       21 of 33 uV.
     - serious
     - Fixed at 99bf51e, in two steps. 2ed01e6 made the pcas diode L = 4,
       which put the loads 0.5 V from vdd but, at 1.62 V and 105 C (ss), the
       cascodes 38 mV into triode (gain 389.9 at ss_hot in the landing run).
       Now the diode is L = 3, the output NMOS 28 wide and the cascodes 200/4:
       at ss_hot the loads keep 130 mV and the cascodes 80 mV over vdsat, and
       the cascodes' pair sigma is 0.39 mV. Chopper A's switches, which set
       most of the offset at ss_hot (80 of 80 uV in one sample), are 16 wide.
       Offset, 10 samples, gain 400 (signoff sim offset, schematic): -15.5 to
       +26.1 uV at tt, -23.4 to +35.4 at ss_hot, -30.2 to +38.7 at ss_cold,
       -15.0 to +25.5 at ff_cold. The budget was not rerun.
     - The cascode's sensitivity under 3 uV per mV at tt, ss_cold and ss_hot
       (``make offset-budget``), then the 10-sample offset rows.
   * - RC7
     - The centre trim's input device is 0.12 V into triode at ff, 105 C,
       1.62 V (and 0.07 V at ss, -40 C, low resistors), so the centre sits
       about 30 mV over vpcm there, and the common-mode margin at ff, 105 C,
       1.62 V cannot be judged (the broken loop's phase rises past -180 degrees
       near 1 MHz).
     - serious
     - Not fixed yet: headroom for the trim's input (an NMOS-input integrator
       or a level-shifted output). Listed as open with RC2.
     - ``make crossings``: stability and the operating bench at the
       crossings; the common-mode margin at ff_hot_low.

The same review found sound: the chopped-offset leak (-1.2 uV per mV at GM1's
input, about 1.7 uV sigma a pair), chopper A's and B's injection (about 2.6 and
under 1 uV sigma), the NMOS cascodes (2.9 uV in the knock-out seed), noise at
ss_hot (27.8 nV/rtHz), the differential margins at ff, 105 C, 1.62 V (86.5 and
75.7 degrees) and the headroom of every device at 1.62 V, with the thinnest
margins at ss_hot (26 mV on the common-mode sinks, 35 mV on the inner NMOS
cascodes).

Findings of the review of the built specification
-------------------------------------------------

The specification was met at the four corners when a review read the netlists
and waveforms of a clean-clone CI run and reran the stability bench at the
crossings of the ranges. Its findings and their answers:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV8
     - Gain 376.7 at ss, 105 C, 1.98 V with high passives: the outer NMOS
       cascodes in triode, because ncas2 came from an lvt PMOS out of
       saturation at 1.62 V and rose with the supply.
     - serious
     - ncas2 is a diode stack (a replica of the output device at 0.3 times its
       current density over an NMOS diode) fed from a low-vdsat lvt PMOS
       mirror, so it no longer follows the supply (design notes, Crossings).
     - Rows gain_g400 and gain_g100 of signoff/crossings.toml at the six
       crossings; ``make margins`` prints the saturation margin of every
       first-stage sink, cascode and load at 1.62 and 1.98 V, 105 and -40 C.
   * - RV9
     - Common-mode margin 22.6 degrees at ff, 105 C, 1.62 V with low passives,
       none printed at ss, 105 C, 1.98 V, and a common mode that swung from
       rail to rail on enable.
     - serious
     - One loop sensed at the string's centre: a degenerated PMOS pair with a
       proportional output and an integrating one into the sinks' gate
       node, common-mode Miller capacitors driven from a follower of the
       centre, and a replica of GM2 on its tail that makes the sinks follow
       GM2's current. The trim and both clamps are gone. The loop crosses
       over where the output stage rolls off, so its margin is a ratio of
       capacitors (design notes, One common-mode loop).
     - Row stability_cm at the four corners and the six crossings; the
       start-up bench's common-mode excursion after release.
   * - RV10
     - Reset held the amplifier in static phase 0, so the outputs railed and
       every transient bench spent 6 to 8 us recovering.
     - serious
     - Reset ties both of GM1's inputs to the plate's sense common mode
       through the sense gates of phases 0 and 2 and keeps the loop closed and
       chopping, so the outputs rest balanced. The literal fix (sense open,
       shorts held) left GM1's gates floating or railed the outputs with
       mismatch (design notes, Reset railed both outputs).
     - Project row enable at every corner and crossing; the benches start
       balanced and are shorter; ``make offset-settling``.
   * - RV11
     - Entry to reset moved bias and sense at the same instant.
     - serious
     - Sense opens at once, bias returns to phase 0 on the second falling
       edge of clk and the crossed sense closes 1.5 clocks later.
     - The logic bench checks entry and release; the reset test finds no
       unknown output; the planted fault sequencer_bias_rising is caught.
   * - RV12
     - Plate current +1.45 % of 40 times iref at ss_cold, 1.98 V.
     - minor
     - A 40:1 mirror of 40 identical 8/2 output devices against one 8/2
       reference, each with its own 16/1 cascode, whose gate diode leaves the
       mirror 0.1 to 0.15 V over vdsat, and regular-vt reference cascodes that
       stay saturated (design notes, Plate current over the supply).
     - ``make dr8`` (runs/dr8.txt, commit 0ad1e07, schematic with the
       extracted core): -0.30 to -0.07 % at the four corners and three
       supplies; row plate_current at the six crossings.
   * - RV13
     - CI took 184.7 CPU minutes, over the 180 that a 2-core machine allows.
     - minor
     - Not met. The balanced start let the transient benches be shortened,
       and every transient bench steps at most 2 ns, but the crossings' rows
       came in: the clean-clone run at commit 510b819 took 252.2 CPU minutes
       and 2317 s on 8 cores. Open in signoff/pending (design notes, CI over
       its CPU budget).
     - The clean-clone run's CPU time in the README.
   * - RV14
     - gm_core's Gm1/Gm2 row at 1 kHz is exactly 0 on a capacitance-only
       extraction of a symmetric array.
     - minor
     - A second row holds the ratio at the chopping frequency, where the
       extracted coupling acts.
     - Row ratio_4mhz of signoff/gm_core.toml: -0.0008 to -0.0003 % over the
       corners and supplies of ``make dr8``.

Review of the common-mode loop's plan
-------------------------------------

The plan of the one common-mode loop was read against the specification by a
reviewer with no part in it, who simulated its prototype on the present bias
at the corners, the crossings and fs, 105 C, 1.62 V. Its margin was 94.6 to
103.7 degrees everywhere, with the faults below. Figures in the last column
are from ``signoff sim`` on the built loop at commit 4f88c50 (schematic with
the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RM1
     - The integrator's node x could not rise above about 1.40 V at 1.62 V,
       105 C before Mpy left saturation: with 3 % strong sinks at fs, 105 C,
       1.62 V the centre sat 45.6 mV above vpcm.
     - minor
     - Mkx lvt 8/1, which puts x at 0.82 to 1.16 V, and a clamp on x set
       from a copy of Mkx and Rkx.
     - Operating points: Mpy keeps 226 mV over vdsat at fs and 358 mV at
       ss, 105 C, 1.62 V with strong sinks; the centre is +7.4 mV off there.
   * - RM2
     - The replica pair Mra/Mrb 37 mV in triode at fs, 105 C, 1.62 V.
     - minor
     - Mrd and Mre 16/2.
     - Operating points: 84 mV over vdsat there.
   * - RM3
     - Release from both outputs held at the supply: the common mode fell to
       34 mV and overshot to 1.06 V, because x wound up during the hold.
     - minor
     - Partly fixed. The clamp holds x at 1.45 V during the hold, but a run
       with x held at its operating point shows the same dip: after release
       the first stage's outputs slew back from the supply while the sinks
       are near triode, and x integrates down during the dip, which makes
       the overshoot. Three attempts are recorded in the design notes.
     - Start-up bench, release_low_v and release_high_v: 0.056 to 0.109 V and
       0.81 to 1.03 V at tt, ss_hot, ss_cold and ff_hot_low, 0.037 to 0.102 V
       and 0.92 to 1.09 V at the six crossings (``make crossings``). The enable
       transient stays within 0.515 to 0.880 V. Open in signoff/pending.
   * - RM4
     - Output common mode 0.764 V at ff_hot_low with the centre held at vpcm.
     - minor
     - A level shift of 25 string units.
     - Row vcm: 0.782 to 0.811 V in the function runs at tt, ss_hot and
       ff_hot_low, 0.786 to 0.825 V at the operating points of all ten cases.
   * - RM5
     - The prototype's margin script dropped DR9's gate on the operating
       point's output difference.
     - minor
     - The margins are read in the stability deck, which prints 0 with its
       reason when the difference is 40 mV or more.
     - tests/test_stability_margins.py on synthetic loops.
   * - RM6
     - A conditionally stable loop (phase past -180 degrees while the gain is
       above one) got a margin and no note.
     - minor
     - The deck prints each loop's least phase above unity gain and a margin
       of 0, with its reason, when that phase passes -180 degrees.
     - Common mode: least phase -158.6 to -165.9 degrees at the ten cases;
       the synthetic-loop tests.
   * - RM7
     - The prototype's variant script ran ngspice twice.
     - minor
     - The prototype's scripts did not enter the product.
     - None needed.
   * - RM8
     - The plan's figures came from the earlier bias.
     - minor
     - Every figure of the built loop is from its own runs.
     - Row stability_cm: 100.0, 100.7, 102.4 and 100.7 degrees at tt,
       ss_hot, ss_cold and ff_cold, and 95.3 to 104.1 at the crossings.

Recorded runs
-------------

Each record is in ``runs/`` under the target's name and names the commit that it
ran.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - What it ran
     - Result
   * - ``make dr1``
     - offset at tt, mismatch off, base and with one first-stage load 1 % wider
     - residual moved by -0.29 uV at gain 400 and -0.35 uV at gain 100, within
       1 uV (commit 781c5f7)
   * - ``make dr2``
     - offset at tt, mismatch off, base and with the t100p-to-centre section
       1 % longer
     - residual moved by -0.27 uV at gain 100, within 1 uV (commit 781c5f7)
   * - ``make dr3``
     - offset at ff_cold and ss_cold, mismatch off, base and with 50 to 70 ps
       more on the bias drivers, then on the sense drivers
     - the largest move was -0.27 uV (ss_cold, bias drivers, gain 100), within
       2 uV (commit dbc3acd)
   * - ``make dr4``
     - noise at ss_hot, with the noise of each device at the input
     - 28.5 nV/rtHz in both ranges, under 30. The largest parts are GM1 and
       GM2 (7.9 nV/rtHz a device), the common-mode sinks' resistors
       (7.2 nV/rtHz each) and the first-stage loads (7.1 nV/rtHz each)
       (commit 781c5f7)
   * - ``make dr5``
     - start-up from 0 V and from both outputs held at the supply, at ss_cold
       and ff_cold
     - 4.5 us at ss_cold and 3.3 us at ff_cold, the later of the two starts,
       under 25 us (commit 781c5f7, with uncommitted changes to documents
       only)
   * - ``make dr6``
     - bandwidth at ss_hot
     - 111 kHz at gain 400 and 470 kHz at gain 100, both met (commit 781c5f7)
   * - ``make dr8``
     - operating point in static phase 0 at 1.62, 1.8 and 1.98 V at every
       corner, then gm_core alone over the pairs' common-mode range
     - common modes within 24 mV, Gm1/Gm2 within -0.60 to +0.04 %, plate
       current -1.32 to +1.84 % over the supply (commit 52cdaa1)
   * - ``make dr10``
     - linearity at ss_hot with 12 and 18 us gain-400 points
     - 0.0230 and 0.0154 %FS (commit b7b8d5d)
   * - ``make offset-budget``
     - offset at tt, mismatch off, one shifted element in each of 32 groups
     - 26.2 uV root sum at 3 sigma against 35.9 uV measured (commit 7213f32)
   * - ``make offset-settling``
     - offset at ss_cold, 10 samples, the bench against one with both windows
       twice as far from the release and the range change
     - largest change of a sample 0.72 uV at gain 400 and 0.31 uV at gain
       100; the row -21.1 to +31.5 uV at gain 400 (commit 510b819)
   * - ``make offset-samples``
     - offset at every corner, 10 samples, the per-sample figures kept
     - -30.2 to +38.7 uV at the worst (commit 2589323)
   * - ``make startup-mismatch``
     - start-up with 10 samples at ss_cold and ff_cold
     - 3.35 to 5.02 us (commit f3f58c2)
   * - ``make crossings``
     - start-up and offset (mismatch off) at the six crossings; their other
       benches are rows of signoff/crossings.toml
     - start-up 3.96 to 5.77 us, offset 5.6 to 7.4 uV (commit 510b819)
   * - ``make margins``
     - saturation margin of every first-stage sink, cascode and load at 1.62
       and 1.98 V, 105 and -40 C
     - worst 52.1 mV, Mn2a at ff_hot_low, 1.98 V (commit 510b819)
   * - ``make dr12``
     - start-up from both outputs at the supply with both common-mode sinks
       3 % strong, at ss_cold, ss_hot and ff_hot_low
     - settled after 4.25, 5.79 and 4.60 us, so the held state does not
       persist (commit 4f88c50)
   * - ``signoff run`` (clean-clone ``.ci/run``)
     - every row at the four corners and the six crossings, offset over 10
       mismatch samples, the model, logic and flow rows and the planted faults
     - every row met and every fault caught, SIGNOFF PASS for all four
       configurations (commit 510b819, 252.2 CPU minutes)

The records dr1 to dr6 above are of the circuit at the commits they name; the
later rows are of the present circuit. Records made after the first cut are
of the schematic with the extracted gm_core and rstring.
