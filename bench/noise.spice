Hall front end input noise at 4 MHz, estimate from .noise, unchopped, static phase 0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* This is an estimate from .noise on the unchopped chain in one phase: ngspice
* has no periodic noise analysis, so the chopped noise is not simulated.

* no .temp here, because a deck's own .temp overrides the corner temperature
.include ../bench/channel.spice

* KLU breaks .noise
.option sparse

* supply and field
* +49.875 mT cancels the plate's own offset in phase 0, so the outputs sit near
* zero instead of twice full scale at gain 400.
vsupply vdd 0 {vdd}
vfield bfield 0 dc 49.875 ac 1

* static phase 0 at gain 400
vreference_g400 reference_g400 0 {vdd}
iref_g400 reference_g400 iref_g400 10u
riref_g400 reference_g400 iref_g400 5meg
xcore_g400 vdd 0 iref_g400 pa_g400 pb_g400 pc_g400 pd_g400 outp_g400 outn_g400
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 hall_core
xplate_g400 pa_g400 pb_g400 pc_g400 pd_g400 bfield hall_plate
cloadp_g400 outp_g400 0 10p
cloadn_g400 outn_g400 0 10p

* static phase 0 at gain 100
vreference_g100 reference_g100 0 {vdd}
iref_g100 reference_g100 iref_g100 10u
riref_g100 reference_g100 iref_g100 5meg
xcore_g100 vdd 0 iref_g100 pa_g100 pb_g100 pc_g100 pd_g100 outp_g100 outn_g100
+ vdd 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 hall_core
xplate_g100 pa_g100 pb_g100 pc_g100 pd_g100 bfield hall_plate
cloadp_g100 outp_g100 0 10p
cloadn_g100 outn_g100 0 10p

.control
set num_threads=1
set width=400

* operating point
op
let op_vd_g400_mv = (v(outp_g400) - v(outn_g400)) * 1000
let op_vd_g100_mv = (v(outp_g100) - v(outn_g100)) * 1000
echo "op_vd_g400_mv = $&op_vd_g400_mv"
echo "op_vd_g100_mv = $&op_vd_g100_mv"

* gain from the Hall voltage at the sense terminals (pb to pd in phase 0)
ac lin 1 4meg 4meg
let gain_g400 = mag((v(outp_g400) - v(outn_g400)) / (v(pb_g400) - v(pd_g400)))
let gain_g100 = mag((v(outp_g100) - v(outn_g100)) / (v(pb_g100) - v(pd_g100)))

* closed-loop gain of each circuit at 1 kHz
* It shows that each instance is the range under test, whatever range_s would be.
ac lin 1 1k 1k
let cl_g400 = mag((v(outp_g400) - v(outn_g400)) / (v(pb_g400) - v(pd_g400)))
let cl_g100 = mag((v(outp_g100) - v(outn_g100)) / (v(pb_g100) - v(pd_g100)))
echo "cl_g400 = $&cl_g400"
echo "cl_g100 = $&cl_g100"

* output noise over that gain
* Each figure is printed only where the operating point holds the outputs
* near zero.
if abs(op1.op_vd_g400_mv) > 40
  echo "noise: no g400_nv, the differential output is 40 mV or more at the operating point"
else
  noise v(outp_g400, outn_g400) vfield lin 1 4meg 4meg 1
  let g400_nv = onoise_spectrum / ac1.gain_g400 * 1e9
  echo "g400_nv = $&g400_nv"
  let gain_at_4mhz = ac1.gain_g400
  print all > noise_g400_detail.txt
end
if abs(op1.op_vd_g100_mv) > 40
  echo "noise: no g100_nv, the differential output is 40 mV or more at the operating point"
else
  noise v(outp_g100, outn_g100) vfield lin 1 4meg 4meg 1
  let g100_nv = onoise_spectrum / ac1.gain_g100 * 1e9
  echo "g100_nv = $&g100_nv"
  let gain_at_4mhz = ac1.gain_g100
  print all > noise_g100_detail.txt
end
.endc

.end
