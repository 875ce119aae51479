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
     - The noise and stability benches check the closed-loop gain of each
       range at every corner. The planned operating-point print of GM1's and
       GM2's input common modes at 1.62, 1.8 and 1.98 V is not built yet.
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
     - At least 7 loop time constants a point. The bench now gives 8 us a
       point at gain 400, which is 8 time constants at tt but 5.6 at ss_hot,
       so the rule is not yet met and is listed as open.
     - Linearity at ss_hot at two run lengths. Not yet run.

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
       same start with mismatch is not built yet and is listed as
       ``startup_mismatch``.
   * - 3
     - The gain-100 noise and stability benches could analyse the gain-400
       circuit, because range_s needs clock edges.
     - serious
     - The static benches drive the analog core's switch controls directly,
       with the feedback taps of the range under test.
     - The noise and stability benches print the low-frequency closed-loop
       gain of each range, held by project rows.

Recorded runs
-------------

Each record is in ``runs/`` under the target's name and names the commit that it
ran. All are schematic simulations.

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
   * - ``signoff run``
     - every row at the four corners, offset over 10 mismatch samples
     - met at tt but for offset; open at ss_hot: function (8.94 mT), gain 400
       (368), output common mode (0.729 V); offset open at every corner
       (3 sigma about +/-150 to +/-300 uV), all listed in ``signoff/pending``
       (commit dbc3acd)

The residual offset with mismatch is far over the budget of the plan (about
18 uV as a root sum). Its causes are not yet found; the mismatch work that follows
this first cut starts there.
