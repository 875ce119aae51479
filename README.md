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
| out_stage | xschem/out_stage.sch | class-A outputs, Miller compensation, common-mode feedback |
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

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | View, run | Status |
|---|---|---|---|---|---|---|---|
| Field read back at +/-10 mT, gain 400 | 9 to 11 mT | 10.21 | 10.10 | 10.19 | 10.19 | extracted core, N | met |
| Output common mode (project row) | 0.75 to 0.85 V | 0.817 | 0.804 | 0.789 | 0.811 | extracted core, N | met |
| Gain, gain 400 | 392 to 408 | 402.3 | 400.4 | 403.0 | 402.2 | extracted core, N | met |
| Gain, gain 100 | 98 to 102 | 100.73 | 100.88 | 100.87 | 100.60 | extracted core, N | met |
| Residual offset, mean +/- 3 sigma of 10 samples, gain 400 | +/-40 uV | -15.5 to +26.1 | -23.4 to +35.4 | -30.2 to +38.7 | -15.0 to +25.5 | extracted core, N | met |
| Residual offset, mean +/- 3 sigma of 10 samples, gain 100 | +/-40 uV | -17.3 to +26.1 | -23.9 to +35.1 | -23.6 to +34.0 | -17.3 to +25.4 | extracted core, N | met |
| Bandwidth, gain 400 | at least 100 kHz | 147.9 | 105.5 | 145.8 | 199.3 | extracted core, N | met |
| Bandwidth, gain 100 | at least 400 kHz | 691 | 481 | 660 | 941 | extracted core, N | met |
| Nonlinearity, gain 400 | at most 0.5 %FS | 0.018 | 0.028 | 0.016 | 0.035 | extracted core, N | met |
| Nonlinearity, gain 100 | at most 0.5 %FS | 0.007 | 0.027 | 0.006 | 0.010 | extracted core, N | met |
| Input noise at 4 MHz, gain 400 (estimate from .noise, unchopped, one phase) | at most 30 nV/rtHz | 23.0 | 27.8 | 19.0 | 18.9 | extracted core, N | met |
| Input noise at 4 MHz, gain 100 (estimate from .noise, unchopped, one phase) | at most 30 nV/rtHz | 23.0 | 27.8 | 19.0 | 18.9 | extracted core, N | met |
| Supply current | at most 2.2 mA | 1.510 |  |  |  | extracted core, N | met |
| Phase margin, gain 400 | at least 60 deg | 86.9 | 87.3 | 87.6 | 86.7 | extracted core, N | met |
| Phase margin, gain 100 | at least 60 deg | 77.8 | 79.0 | 80.3 | 77.0 | extracted core, N | met |
| Phase margin, common mode | at least 60 deg | 92.1 | 89.3 | 114.0 | 104.8 | extracted core, N | met |
| Plate current against 40 x iref (project row) | +/-1 % | +0.26 | +0.61 | +0.32 | -0.42 | extracted core, N | met |
| Start-up, from 0 V and from both outputs at the supply | at most 25 us | 4.65 | 6.25 | 4.63 | 3.42 | extracted core, N | met |
| Start-up with mismatch, 10 samples (project record, make startup-mismatch) | at most 25 us | | | 4.48 to 5.02 | 3.35 to 4.02 | extracted core, I | met |
| Model gain against the transistors, gain 400 | +/-1 % | +0.18 | +0.43 | +0.03 | +0.13 | model and extracted core, N | met |
| Model gain against the transistors, gain 100 | +/-1 % | +0.07 | +0.14 | -0.04 | +0.07 | model and extracted core, N | met |
| Sequencer bench around the model, failed checks | 0 | 0 |  |  |  | Icarus, N | met |
| Sequencer reset test, unknown outputs | 0 | 0 |  |  |  | Icarus, N | met |
| Routed sequencer, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 0.686 |  |  |  | OpenROAD flow, N | met |
| Routed sequencer, worst hold slack | at least 0 ns | 0.166 |  |  |  | OpenROAD flow, N | met |
| Routed sequencer, routing and DRC violations | 0 | 0 |  |  |  | OpenROAD flow, N | met |
| Residual offset, stretch (+/-20 uV), both gains | +/-20 uV | | | | | extracted core, N | missed (stretch row), -30.2 to +38.7 uV at the worst |
| Output ripple, stretch | at most 150 mV | | | | | extracted core, N | missed (stretch row), up to 334 mV (ff_cold, one sample) |

Runs: N, the clean-clone run of `.ci/run` at commit 989c765 on 8 cores with
an empty HOME, which ended with SIGNOFF PASS for hall_fe, gm_core and rstring
and exited 0. Its offset figures are those of `make offset-samples` at commit
2589323 (runs/offset_samples.csv, the per-sample figures that the datasheet
plots), with the same bench. I, `make startup-mismatch` at commit f3f58c2
(runs/startup_mismatch.txt). The extracted core is gm_core and rstring from
their layouts (capacitance only, reduced view); the rest is schematic with
estimated wire loads. The model rows compare the real-number model with a
transistor run of the same bench. The gain bench averages the last 4 chopping
periods of each field level since run N's predecessor K (commit 9eb0079),
whose 16-period window read 401.6, 397.0, 402.3 and 402.1 at gain 400 because
the levels had not settled (Design notes, Gain and offset benches still
settling in their windows).

The four sign-off corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, high resistors and
capacitors), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low).
gm_core and rstring are simulated from their drawn layouts (extracted,
capacitance only, in the reduced view described below); every other cell is
its schematic with junction areas and estimated wire loads. Every row of the
specification is built and met; the items still open (crossings beyond the
four corners, the plate current over the supply, two offset terms of the
budget and the sequencer's entry to reset) are listed, with their figures, in
`signoff/pending`. The datasheet (doc/datasheet.rst) gives the same figures as
a reference manual.

The first stage keeps two current choppers at low-impedance nodes. Chopper A
sits between an inner NMOS cascode, which it chops, and an outer one, whose
source sees the inner cascode's output resistance of a few megohm, and chopper
B sits at the PMOS cascode sources over long loads. The residual offset rows
are met at all four corners (run L). The design notes (Design notes, sections
from Unchopped cascodes set the residual offset on) give the steps, the
attempts and the operating points behind them.

The transient benches run with a 1 ns maximum step, KLU and `set xtrtol=7` (the
XSPICE devices otherwise force trtol to 1), which cut the function bench from
3,800 to 2,474 time points per simulated microsecond (`make speed`,
runs/speed.txt) and moved no figure at tt by more than 1.8% of its limit window
(runs/speed_check.txt). The drawn cells are simulated from a reduced view of
Magic's extraction (`make reduced`, tools/reduce_extraction.py): coupling
capacitors under 10 fF go to ground at both ends and shorted dummies are
dropped, which took the supply bench from 223 to 134 CPU seconds (116 with the
schematics) at the same supply current. The last clean-clone run of `.ci/run`,
at commit fc54704 on 8 cores with an empty HOME, exited 0 with SIGNOFF PASS for
all three configurations after 1599 s of wall time and 178.8 CPU minutes
(176.0 user, 2.7 system); the run before it, at
commit c5fbe90, did the same after 1559 s of wall time and 167.5 CPU minutes (165.0 user, 2.5
system, from the shell's `times`, which `.ci/run` prints at its end). Run N
itself took 1778 s and 198.9 CPU minutes, and run K (9eb0079) 1637 s and 179.3,
with nearly the same benches on the same machine; unchanged benches ran 15 to
29 % longer in run N than in run K, so the machine's speed moves the figure by
more than the margin, and the item stays open in `signoff/pending`. On a
2-core machine 199 CPU minutes is about 100 minutes, within CI's 120.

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
modes, Gm1/Gm2 and plate current over the supply) and `make dr10` (linearity at
two point lengths). `make offset-budget` records the offset budget by
sensitivity, `make startup-mismatch` the start-up from both outputs at the
supply with 10 mismatch samples at ss_cold and ff_cold, `make crossings` each
block's shortest bench at the crossings of the ranges, and `make speed` the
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
corner, `make offset-settling` the ss_cold offset with 4 us more of settling,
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
