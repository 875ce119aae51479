Hall front end operating point, static phase 0, gain 400: transconductors, common modes and plate current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* no .temp here, because a deck's own .temp overrides the corner temperature
.include ../bench/channel.spice

* supply, reference and field
* +49.875 mT cancels the plate's own offset in phase 0, so the outputs sit near
* their common mode.
vsupply vdd 0 {vdd}
vreference reference 0 {vdd}
iref_source reference iref 10u
riref reference iref 5meg
vfield bfield 0 49.875

* plate terminals through ammeters
xcore vdd 0 iref pa pb pc pd outp outn vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 hall_core
vmeter_a pa plate_a 0
vmeter_b pb plate_b 0
vmeter_c pc plate_c 0
vmeter_d pd plate_d 0
xplate plate_a plate_b plate_c plate_d bfield hall_plate
cloadp outp 0 10p
cloadn outn 0 10p

.control
set num_threads=1
op

* common modes of both pairs and of the outputs
let cm1_v = (v(xcore.xopen.in1p) + v(xcore.xopen.in1n)) / 2
let cm2_v = (v(xcore.in2p) + v(xcore.in2n)) / 2
let vcm_v = (v(outp) + v(outn)) / 2
let vpcm_v = v(xcore.xopen.vpcm)
echo "cm1_v = $&cm1_v"
echo "cm2_v = $&cm2_v"
echo "vcm_v = $&vcm_v"
echo "vpcm_v = $&vpcm_v"

* plate current against 40 times the current into the reference pin
let plate_ua = i(vmeter_a) * 1e6
let plate_err_pct = (i(vmeter_a) / (-40 * i(vreference)) - 1) * 100
echo "plate_ua = $&plate_ua"
echo "plate_err_pct = $&plate_err_pct"

* Gm1/Gm2 from the inputs of both pairs over a small field step
* The loop holds Gm1 v1 = Gm2 v2 but for the first stage's finite gain, which
* adds 400 over the open-loop gain, under 0.2 %.
dc vfield 49.825 49.925 0.05
let v1 = v(xcore.xopen.in1p)[2] - v(xcore.xopen.in1n)[2] - v(xcore.xopen.in1p)[0] + v(xcore.xopen.in1n)[0]
let v2 = v(xcore.in2p)[2] - v(xcore.in2n)[2] - v(xcore.in2p)[0] + v(xcore.in2n)[0]
let gm_ratio_err_pct = (v2 / v1 - 1) * 100
echo "gm_ratio_err_pct = $&gm_ratio_err_pct"
.endc

.end
