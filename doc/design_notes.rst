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
rows open there.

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
