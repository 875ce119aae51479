RF/RG string ratio bench, the block alone with its level-shift sinks on
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/xschem/rstring.spice

* sinks mirrored from an nfet diode at the 3.6 uA of the channel's half sinks
vsupply vdd 0 {vdd}
xdiode nls nls 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
ishift vdd nls 3.6u
vchop chop 0 0

* outputs at the channel's 0.8 V common mode, driven differentially
vcommon cm 0 0.8
vdrive drive 0 0
eoutp outp cm drive 0 0.5
eoutn outn cm drive 0 -0.5

xdut vdd 0 outp outn t100p t400p centre t400n t100n nls chop rstring

.control
set num_threads=1
dc vdrive -0.2 0.2 0.4
let outputs = v(outp) - v(outn)
let taps400 = v(t400p) - v(t400n)
let taps100 = v(t100p) - v(t100n)
let g400 = (outputs[1] - outputs[0]) / (taps400[1] - taps400[0])
let g100 = (outputs[1] - outputs[0]) / (taps100[1] - taps100[0])
let g400_err_pct = (g400 / 400 - 1) * 100
let g100_err_pct = (g100 / 100 - 1) * 100
let taps_cm_v = (v(t100p)[0] + v(t100n)[0]) / 2
echo "g400 = $&g400"
echo "g100 = $&g100"
echo "g400_err_pct = $&g400_err_pct"
echo "g100_err_pct = $&g100_err_pct"
echo "taps_cm_v = $&taps_cm_v"
.endc

.end
