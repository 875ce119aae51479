# Kabmag Hall front end

The Hall front end (`hall_fe`) is the Hall-effect current and rotor-position
channel of a motor-control microcontroller, at transistor level on SKY130
(1.8 V devices only, 1.62 to 1.98 V, -40 to 105 C). It reads a four-terminal
Hall plate with signal-chopped spinning current: a cascoded PMOS mirror drives
0.4 mA through a transmission-gate spinning matrix at 4 MHz, which moves the
Hall voltage to the chopping frequency while the plate offset stays at DC. A
chopped current-feedback instrumentation amplifier then demodulates the Hall
signal inside its first stage, so the plate and amplifier offsets leave as
triangular ripple. The gain is Av = (Gm1/Gm2)(1 + 2RF/RG), 400 or 100 by the
range pin, taken from the plate's sense terminals, and the differential output
drives 10 pF per side near 0.8 V of common mode.

## Block diagram

```
 iref 10 uA -> bias -------------------------------------------- biases, vpcm, level-shift current
 vdd -> plate_drive (0.4 mA) -> spin_matrix <-> pa pb pc pd (plate)
                                    | sense +/-, vhi/vlo (bias terminals)
 clk, en, range -> sequencer        v
   bias[3:0] sense[3:0] ------> gm_core: GM1 ---+
   fb400/fb100[1:0] shorted ---> chop_fb -> GM2 -+--> fold_cascode (choppers A, B) -> out_stage + CMFB -> outp, outn
   chop_out ------------------------------------^                                       |
                                   chop_fb <-- taps t400, t100 <-- rstring (half sinks) <-+
```

| Block | File | Function |
|---|---|---|
| bias | xschem/bias.sch | reference mirrors, cascode gates, vpcm from the plate's bias terminals, level-shift current |
| plate_drive | xschem/plate_drive.sch | 0.4 mA cascoded PMOS mirror, 40 times iref |
| spin_matrix | xschem/spin_matrix.sch | bias, sense and slot-0 short switches with their drivers |
| gm_core | xschem/gm_core.sch, layout/gm_core.tcl | GM1 and GM2, source-degenerated PMOS pairs, one tail each; drawn common-centroid |
| chop_fb | xschem/chop_fb.sch | GM2's input chopper and range selection |
| fold_cascode | xschem/fold_cascode.sch | folded cascode: chopper A between an inner and an outer NMOS cascode, chopper B at the PMOS cascode sources |
| out_stage | xschem/out_stage.sch | class-A outputs, Miller compensation, one common-mode loop sensed at the string's centre |
| rstring | xschem/rstring.sch, layout/rstring.tcl | RF/RG string of 1 kohm units, half sinks swapped on chop_out; drawn common-centroid |
| sequencer | rtl/sequencer.sv | spinning and chopping phases from the 64 MHz clock |
| top level | spice/hall_fe.spice | `hall_core_open` (analog, both loops open), `hall_core` (the same with its loops closed) and `hall_fe` (with the sequencer's co-simulation view) |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 64 MHz clock |
| en | input | low holds the sequencer in reset, with the loop closed and chopping and GM1's inputs joined, so the outputs rest balanced |
| range | input | 0 selects gain 400 (+/-25 mT), 1 selects gain 100 (+/-100 mT) |
| iref | input | 10 uA into the pin |
| pa, pb, pc, pd | analog | the plate's terminals, in ring order |
| outp, outn | output | +/-0.4 V differential full scale into 10 pF per side |

## Results

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | View | Status |
|---|---|---|---|---|---|---|---|
| Field read back at +/-10 mT, gain 400, tt | 9 to 11 mT | 10.19 |  |  |  | extracted core, C | met |
| Field read back at +/-10 mT, gain 400 | 9 to 11 mT | 10.19 | 10.09 | 10.13 | 10.22 | extracted core, C | met |
| Output common mode (project row) | 0.75 to 0.85 V | 0.811 | 0.803 | 0.807 | 0.814 | extracted core, C | met |
| Enable: en rise to output within 4 mV at +10 mT (project row) | at most 10 us | 4.38 | 6.55 | 4.93 | 3.33 | extracted core, C | met |
| Gain, gain 400 | 392 to 408 | 402.8 | 400.9 | 403.0 | 402.4 | extracted core, C | met |
| Gain, gain 100 | 98 to 102 | 100.8 | 100.9 | 100.8 | 100.6 | extracted core, C | met |
| Residual offset, mean +/- 3 sigma of 10 samples, gain 400 | +/-40 uV | -10.9 to +21.0 | -17.8 to +21.3 | -21.1 to +31.5 | -5.8 to +15.9 | extracted core, C | met |
| Residual offset, mean +/- 3 sigma of 10 samples, gain 100 | +/-40 uV | -17.0 to +27.8 | -21.2 to +26.4 | -21.5 to +34.0 | -12.3 to +22.5 | extracted core, C | met |
| Bandwidth, gain 400 (kHz) | at least 100 kHz | 146.3 | 107.6 | 146.4 | 196.6 | extracted core, C | met |
| Bandwidth, gain 100 (kHz) | at least 400 kHz | 689.2 | 495.8 | 668.1 | 946.3 | extracted core, C | met |
| Nonlinearity, gain 400 (%FS) | at most 0.5 %FS | 0.0124 | 0.0292 | 0.000938 | 0.0269 | extracted core, C | met |
| Nonlinearity, gain 100 (%FS) | at most 0.5 %FS | 0.00679 | 0.0125 | 0.00808 | 0.0129 | extracted core, C | met |
| Input noise at 4 MHz, gain 400 (estimate from .noise, unchopped, one phase) | at most 30 nV/rtHz | 23.00 | 27.94 | 19.06 | 18.87 | extracted core, C | met |
| Input noise at 4 MHz, gain 100 (same estimate) | at most 30 nV/rtHz | 22.99 | 27.93 | 19.06 | 18.87 | extracted core, C | met |
| Noise bench closed-loop gain, gain 400 (project row) | 380 to 420 | 400.2 | 399.9 | 400.0 | 400.2 | extracted core, C | met |
| Noise bench closed-loop gain, gain 100 (project row) | 95 to 105 | 100.1 | 100.1 | 100.0 | 100.0 | extracted core, C | met |
| Supply current on vdd: the analog channel with the plate bias and the switch drivers inside its cells, without the sequencer's logic and the current into iref (mA) | at most 2.2 mA | 1.54 |  |  |  | extracted core, C | met |
| Phase margin, gain 400 (deg) | at least 60 | 86.85 | 87.17 | 87.53 | 86.56 | extracted core, C | met |
| Phase margin, gain 100 (deg) | at least 60 | 77.58 | 78.50 | 80.09 | 76.49 | extracted core, C | met |
| Phase margin, common mode (deg) | at least 60 | 99.87 | 100.6 | 102.2 | 100.6 | extracted core, C | met |
| Stability bench closed-loop gain, gain 400 (project row) | 380 to 420 | 400.2 | 399.9 | 400.0 | 400.2 | extracted core, C | met |
| Stability bench closed-loop gain, gain 100 (project row) | 95 to 105 | 100.1 | 100.1 | 100.0 | 100.1 | extracted core, C | met |
| Plate current against 40 x iref, % (project row) | +/-1 % | -0.167 | -0.197 | -0.295 | -0.144 | extracted core, C | met |
| Start-up from the supply ramp's end, from 0 V and from both outputs at the supply (us) | at most 25 us | 4.24 | 5.73 | 4.08 | 2.89 | extracted core, C | met |
| Model gain against the transistors, gain 400 (%) | +/-1 % | 0.0806 | 0.4 | 0.0291 | 0.122 | model and extracted core, C | met |
| Model gain against the transistors, gain 100 (%) | +/-1 % | 0.019 | 0.114 | -0.00178 | 0.0604 | model and extracted core, C | met |
| Sequencer bench around the model, failed checks | 0 | 0 |  |  |  | Icarus, C | met |
| Sequencer reset test, unknown outputs | 0 | 0 |  |  |  | Icarus, C | met |
| Routed sequencer, worst setup slack, slow and fast, 5 % derate (ns) | at least 0 | 0.457 |  |  |  | OpenROAD flow, C | met |
| Routed sequencer, worst hold slack (ns) | at least 0 | 0.141 |  |  |  | OpenROAD flow, C | met |
| Routed sequencer, routing and DRC violations | 0 | 0 |  |  |  | OpenROAD flow, C | met |
| Residual offset, stretch, gain 400 | +/-20 uV | -10.9 to +21.0 | -17.8 to +21.3 | -21.1 to +31.5 | -5.8 to +15.9 | extracted core, C | missed (stretch row) |
| Residual offset, stretch, gain 100 | +/-20 uV | -17.0 to +27.8 | -21.2 to +26.4 | -21.5 to +34.0 | -12.3 to +22.5 | extracted core, C | missed (stretch row) |
| Output ripple, peak to peak over 10 samples, stretch (mV) | at most 150 mV | 13 to 140 | 9 to 92 | 16 to 170 | 20 to 206 | extracted core, C | missed (stretch row) |

The crossings of the ranges are the corners of signoff/crossings.toml (kind
models, the same cells and benches through one include): ff_hot_low (ff,
105 C, 1.62 V, resistors and capacitors low), ss_hot_high (ss, 105 C, 1.98 V,
high), ss_hot_passives_low (ss, 105 C, 1.62 V, low), ff_cold_passives_high (ff,
-40 C, 1.98 V, high), sf and fs (27 C, 1.8 V).

| Row | Limit | ff_hot_low | ss_hot_high | ss_hot_passives_low | ff_cold_passives_high | sf | fs | View | Status |
|---|---|---|---|---|---|---|---|---|---|
| Field read back at +/-10 mT, gain 400 | 9 to 11 mT | 10.14 | 10.20 | 10.11 | 10.24 | 10.19 | 10.18 | extracted core, C | met |
| Output common mode (project row) | 0.75 to 0.85 V | 0.782 | 0.812 | 0.786 | 0.821 | 0.813 | 0.787 | extracted core, C | met |
| Enable: en rise to output within 4 mV at +10 mT (project row) | at most 10 us | 5.00 | 6.32 | 4.91 | 4.83 | 3.93 | 5.07 | extracted core, C | met |
| Gain, gain 400 | 392 to 408 | 401.8 | 401.4 | 402.3 | 402.7 | 402.6 | 402.8 | extracted core, C | met |
| Gain, gain 100 | 98 to 102 | 100.8 | 100.9 | 100.9 | 100.7 | 100.7 | 100.8 | extracted core, C | met |
| Phase margin, gain 400 (deg) | at least 60 | 86.34 | 87.14 | 86.14 | 87.56 | 86.82 | 86.96 | extracted core, C | met |
| Phase margin, gain 100 (deg) | at least 60 | 75.55 | 78.61 | 74.76 | 80.26 | 77.44 | 78.00 | extracted core, C | met |
| Phase margin, common mode (deg) | at least 60 | 102.6 | 98.92 | 103.8 | 95.14 | 100.3 | 99.79 | extracted core, C | met |
| Stability bench closed-loop gain, gain 400 (project row) | 380 to 420 | 400.2 | 400.4 | 400.2 | 400.1 | 400.2 | 400.2 | extracted core, C | met |
| Stability bench closed-loop gain, gain 100 (project row) | 95 to 105 | 100.1 | 100.1 | 100.2 | 100.0 | 100.1 | 100.1 | extracted core, C | met |
| Plate current against 40 x iref, % (project row) | +/-1 % | 0.068 | -0.0699 | -0.263 | -0.0759 | -0.208 | -0.0822 | extracted core, C | met |

Run C is the clean-clone run of `.ci/run` at commit 510b819 on 8 cores with an
empty HOME, which ended with SIGNOFF PASS for crossings, gm_core, hall_fe and
rstring and exited 0. The extracted core is gm_core and rstring from their
layouts (capacitance only, reduced view); the rest is schematic with estimated
wire loads. The model rows compare the real-number model with a transistor run
of the same bench. The offset and start-up benches at the crossings are kept
in `make crossings` (runs/crossings.txt), the start-up with 10 mismatch samples
in `make startup-mismatch` (runs/startup_mismatch.txt, commit f3f58c2, before
the present common-mode loop).

The four sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, high resistors and
capacitors), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low).
gm_core and rstring are simulated from their drawn layouts (extracted,
capacitance only, in the reduced view described below); every other cell is
its schematic with junction areas and estimated wire loads. Every row of the
specification is built and met at the four corners, and the rows of
signoff/crossings.toml at the six crossings; the items still open (two offset
terms of the budget, the common-mode dip after a release from both outputs
held at the supply, and CI's CPU time) are listed, with their figures, in
`signoff/pending`. The datasheet (doc/datasheet.rst) gives the same figures as
a reference manual.

The first stage keeps two current choppers at low-impedance nodes. Chopper A
sits between an inner NMOS cascode, which it chops, and an outer one, whose
source sees the inner cascode's output resistance of a few megohm, and chopper
B sits at the PMOS cascode sources over long loads. The residual offset rows
are met at all four corners (run C). The design notes (Design notes, sections
from Unchopped cascodes set the residual offset on) give the steps, the
attempts and the operating points behind them.

The transient benches run with a 2 ns maximum step, KLU and `set xtrtol=7`
(the XSPICE devices otherwise force trtol to 1). Against 1 ns the 2 ns step
moved no figure at tt by more than 0.12 % of its value (function, gain,
bandwidth, start-up and supply, `signoff sim` at commit b74693e), the
nonlinearity at gain 400 from 0.0143 to 0.0131 %FS against 0.5,
and no offset of 10 samples at ss_cold by more than 0.06 uV
(runs/offset_step.txt), and took 10 to 16 % off each run. The drawn cells are
simulated from a reduced view of Magic's extraction (`make reduced`,
tools/reduce_extraction.py): coupling capacitors under 10 fF go to ground at
both ends and shorted dummies are dropped.

Run C took 2317 s of wall time and 252.2 CPU minutes (248.8 user, 3.5
system, from the shell's `times`, which `.ci/run` prints at its end), over
the 180 CPU minutes that CI's 120 minutes allow on 2 cores and the 150 that
the design review asks for. Measured from each run's folder times in run C,
the offset bench took 67.7 minutes (40 runs), linearity 55.8 (4 runs),
start-up 26.0, the crossings' gain and function rows 19.1 and 12.8, and the
corners' gain, bandwidth and function 15.6, 13.8 and 10.1. With 8 runs at once
each run took about 1.5 times as long as alone (an offset run 102 s against 62
to 69 s). The item stays open in `signoff/pending` (design notes, CI over its
CPU budget).

The stability bench breaks the loops of `hall_core_open`, the netlist from
which `hall_core` is made by joining GM2's inputs to chop_fb's outputs and the
string's inputs to the outputs, so its margins describe the product. Every
bench takes the channel and its cells from one include, bench/channel.spice,
through which signoff still supplies its own view of each cell.

## Sequencer layout flow

The sequencer is taken through the kit's stock OpenROAD flow on sky130hd, from
rtl/sequencer.sv to a routed and filled GDS, by `make flow` (flow/run.py, with
flow/config.mk and flow/constraint.sdc). The flow repairs timing at two
corners, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a hold
margin of 0.1 ns. At 1.60 V the kit's ss cells are slower at -40 C than at
100 C (one routed layout gave 0.69 ns of setup slack with the cold Liberty and
1.17 ns with the hot one), so the cold Liberty is the slow corner. The routed design is then timed
in one OpenROAD session with both corners, the flow's extracted parasitics and
the SDC, which sets a 5 % early and late derate. The script prints
`setup_slack_ns`, `hold_slack_ns` (worst over both corners, recovery and
removal included) and `violations`, the sum of the detailed router's remaining
violations, its antenna violations and the flow's KLayout DRC count. It exits
non-zero when a flow step fails, when a report or figure is missing, or when
`check_setup` reports anything, such as an unconstrained endpoint. Each run starts from an
empty `build/flow/`. With two cores a run takes about 73 s of wall time and
1.5 CPU minutes.

The constraints describe a block whose outputs drive the switch drivers of the
analog cells:

| Item | Constraint |
|---|---|
| clk | 15.625 ns, 0.1 ns of uncertainty |
| en | input delay 0.2 of the period (max) and 0.5 ns (min) from the rising edge, because the bias flops see its release at the falling edge |
| range | asynchronous, bounded at 5 ns to the first synchroniser stage, no hold check |
| outputs | settled within a quarter period of the edge that launches them (the falling edge for bias), 50 fF of load, 0.3 ns of transition at most |

en is taken as driven by a register on the rising edge of clk, so its release
is timed. If en is asynchronous to clk, the counter's release needs a reset
synchroniser, which the RTL does not have.

## Commands

The main job, the function bench at the typical corner, prints the field read
back from the outputs at +/-10 mT:

    make function

The tests run the measurement tests and then `signoff run` on every
configuration in `signoff/`:

    make test

`make all` builds the netlists of the xschem cells, the sequencer's Icarus
build and the layouts of gm_core and rstring, which Magic draws from
`layout/gm_core.tcl` and `layout/rstring.tcl` into `build/layout/` (`make
layout`). `make flow` takes the sequencer through the OpenROAD flow
(Sequencer layout flow). `make png` renews their pictures in `doc/`. The floorplans and their
results are described in the document Layout of gm_core and rstring.

The design-review runs are `make dr1` to `make dr6`, `make dr8` (common
modes, Gm1/Gm2 and plate current over the supply), `make dr10` (linearity at
two point lengths), `make dr12` (start-up from both outputs at the supply
with both common-mode sinks 3 % strong) and `make margins` (saturation margin
of every first-stage sink, cascode and load at 1.62 and 1.98 V, 105 and
-40 C). `make offset-budget` records the offset budget by
sensitivity, `make startup-mismatch` the start-up from both outputs at the
supply with 10 mismatch samples at ss_cold and ff_cold, `make crossings` the
start-up and offset benches at the six crossings of the ranges (whose shorter
benches are rows of signoff/crossings.toml), and `make speed` the
simulator's speed. These runs are too long for CI; each writes its record under
`runs/`, failures included.

The real-number model, `model/hall_fe_model.sv`, is described in the
document Real-number model. Its bench, `model` in signoff/hall_fe.toml
(tools/model_bench.py), simulates gm_core, the string, the core in static
phase 0 and the chopped channel at each corner, writes the model's parameters
from those runs, runs the model in Icarus with the sequencer and prints the
model's gain against the transistors' in both ranges. `make model-params`
writes the parameters at tt into `tests/cases/model_params_tt.txt`, which the
logic bench and the records below use. The datasheet is doc/datasheet.rst;
`make offset-samples` records the offset of 10 mismatch samples at each
corner, `make offset-settling` the ss_cold offset against a bench whose
windows lie twice as far from the release and the range change,
and `make datasheet-plots` draws the datasheet's plots from the records under
`runs/`.

The sequencer's bench around the real-number model (`sim/tb_hall_fe.sv`, `make
logic-model`) checks the phase table, the non-overlap of the sense and bias
gates, the slot-0 short, the range hand-over at k = 0, the reset state and the
output's settling after every range change, with range moved at seeded random
times, and prints the number of failed checks. `make logic` runs it after the
reset test and is the logic bench of the sign-off. The long records on the
model are `make model-transfer` (transfer curve, nonlinearity and clipping in
each range), `make model-range` (range switching both ways), `make
model-recovery` (recovery from twice full scale) and `make model-steps` (field
steps and output ripple), or all four with `make model-records`. Each writes
`runs/model_NAME.txt`, whose first line names the parameter file and commit,
and the transfer, step and ripple data go beside it as CSV files.

## Sign-off

The project needs `signoff`, the sign-off tool of the flow, on the path. Only
`SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`, which CI prints.

## Tools

ngspice 45 with XSPICE and its Icarus co-simulation, xschem with the SKY130
symbols, Magic with the kit's sky130A technology, the klayout Python module
(for the pictures only), Icarus Verilog, Python 3 with numpy, scipy and pytest, and the SKY130
kit under `$PDK_ROOT`. The sequencer's flow needs OpenROAD-flow-scripts under
`$FLOW_HOME` with OpenROAD, Yosys and KLayout on the path, and GNU time, under
which the flow runs each step. `.ci/run` installs the Python packages and the Debian
packages that the build uses.
