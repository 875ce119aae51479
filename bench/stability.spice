Hall front end loop stability, static phase 0, gain 400, gain 100 and common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* no .temp here, because a deck's own .temp overrides the corner temperature
.include ../bench/channel.spice

* supply and field
* +49.875 mT cancels the plate's own offset in phase 0, so the outputs sit near
* zero instead of twice full scale at gain 400.
vsupply vdd 0 {vdd}
vfield bfield 0 49.875

* test signals, differential and common mode
* Each break closes DC through 1 MH and injects through 1 mF, because with
* 1 GH and 1 GF the common-mode solution loses all precision (1 GF is 6e19 S
* at 10 GHz).
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac 0.5 180
vtestc testc 0 dc 0 ac 1

* differential loop at gain 400, broken at GM2's inputs
vreference_g400 reference_g400 0 {vdd}
iref_g400 reference_g400 iref_g400 10u
riref_g400 reference_g400 iref_g400 5meg
xcore_g400 vdd 0 iref_g400 pa_g400 pb_g400 pc_g400 pd_g400 outp_g400 outn_g400
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0
+ fbp_g400 fbn_g400 gp_g400 gn_g400 outp_g400 outn_g400 hall_core_open
lbreakp_g400 fbp_g400 gp_g400 1meg
lbreakn_g400 fbn_g400 gn_g400 1meg
cinjectp_g400 testp gp_g400 1m
cinjectn_g400 testn gn_g400 1m
xplate_g400 pa_g400 pb_g400 pc_g400 pd_g400 bfield hall_plate
cloadp_g400 outp_g400 0 10p
cloadn_g400 outn_g400 0 10p

* differential loop at gain 100, broken at GM2's inputs
vreference_g100 reference_g100 0 {vdd}
iref_g100 reference_g100 iref_g100 10u
riref_g100 reference_g100 iref_g100 5meg
xcore_g100 vdd 0 iref_g100 pa_g100 pb_g100 pc_g100 pd_g100 outp_g100 outn_g100
+ vdd 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0
+ fbp_g100 fbn_g100 gp_g100 gn_g100 outp_g100 outn_g100 hall_core_open
lbreakp_g100 fbp_g100 gp_g100 1meg
lbreakn_g100 fbn_g100 gn_g100 1meg
cinjectp_g100 testp gp_g100 1m
cinjectn_g100 testn gn_g100 1m
xplate_g100 pa_g100 pb_g100 pc_g100 pd_g100 bfield hall_plate
cloadp_g100 outp_g100 0 10p
cloadn_g100 outn_g100 0 10p

* common-mode loop at gain 400, broken between the outputs and the string
vreference_cm reference_cm 0 {vdd}
iref_cm reference_cm iref_cm 10u
riref_cm reference_cm iref_cm 5meg
xcore_cm vdd 0 iref_cm pa_cm pb_cm pc_cm pd_cm outp_cm outn_cm
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0
+ fb_cmp fb_cmn fb_cmp fb_cmn sp_cm sn_cm hall_core_open
lbreakp_cm outp_cm sp_cm 1meg
lbreakn_cm outn_cm sn_cm 1meg
cinjectp_cm testc sp_cm 1m
cinjectn_cm testc sn_cm 1m
xplate_cm pa_cm pb_cm pc_cm pd_cm bfield hall_plate
cloadp_cm outp_cm 0 10p
cloadn_cm outn_cm 0 10p

.control
set num_threads=1

* operating point
op
let op_vd_g400_mv = (v(outp_g400) - v(outn_g400)) * 1000
let op_vd_g100_mv = (v(outp_g100) - v(outn_g100)) * 1000
let op_vd_cm_mv = (v(outp_cm) - v(outn_cm)) * 1000
echo "op_vd_g400_mv = $&op_vd_g400_mv"
echo "op_vd_g100_mv = $&op_vd_g100_mv"
echo "op_vd_cm_mv = $&op_vd_cm_mv"

* closed-loop gain of each differential circuit at DC, where the breaks are closed
* It shows that each instance is the range under test, whatever range_s would be.
dc vfield 49.825 49.925 0.05
let cl_g400 = (v(outp_g400)[2] - v(outn_g400)[2] - v(outp_g400)[0] + v(outn_g400)[0]) / (v(pb_g400)[2] - v(pd_g400)[2] - v(pb_g400)[0] + v(pd_g400)[0])
let cl_g100 = (v(outp_g100)[2] - v(outn_g100)[2] - v(outp_g100)[0] + v(outn_g100)[0]) / (v(pb_g100)[2] - v(pd_g100)[2] - v(pb_g100)[0] + v(pd_g100)[0])
echo "cl_g400 = $&cl_g400"
echo "cl_g100 = $&cl_g100"

* loop gains, T = -returned / injected
ac dec 50 1 10g
let loop_g400 = -(v(fbp_g400) - v(fbn_g400)) / (v(gp_g400) - v(gn_g400))
let loop_g100 = -(v(fbp_g100) - v(fbn_g100)) / (v(gp_g100) - v(gn_g100))
let loop_cm = -(v(outp_cm) + v(outn_cm)) / (v(sp_cm) + v(sn_cm))

* Each margin is printed only where it means something. A phase above its
* low-frequency value at unity gain, with the gain falling, comes from a
* right-half-plane pole of the broken loop.

* differential loop at gain 400
let magnitude_g400 = mag(loop_g400)
let phase_g400 = cph(loop_g400) * 180 / pi
if abs(op1.op_vd_g400_mv) > 40
  echo "stability: no pm_g400_deg, the differential output is 40 mV or more at the operating point"
else
  if magnitude_g400[0] < 1 or vecmin(magnitude_g400) > 1 or abs(phase_g400[0]) > 90
    echo "stability: no pm_g400_deg, the loop gain does not fall from above one with negative feedback at 1 Hz"
  else
    meas ac unity_phase_g400_deg find phase_g400 when magnitude_g400=1 fall=1
    if unity_phase_g400_deg > 0 or unity_phase_g400_deg < -360
      echo "stability: no pm_g400_deg, the phase at unity gain lies outside 0 to -360 degrees, so the margin is undefined"
    else
      let pm_g400_deg = 180 + unity_phase_g400_deg
      echo "pm_g400_deg = $&pm_g400_deg"
    end
  end
end

* differential loop at gain 100
let magnitude_g100 = mag(loop_g100)
let phase_g100 = cph(loop_g100) * 180 / pi
if abs(op1.op_vd_g100_mv) > 40
  echo "stability: no pm_g100_deg, the differential output is 40 mV or more at the operating point"
else
  if magnitude_g100[0] < 1 or vecmin(magnitude_g100) > 1 or abs(phase_g100[0]) > 90
    echo "stability: no pm_g100_deg, the loop gain does not fall from above one with negative feedback at 1 Hz"
  else
    meas ac unity_phase_g100_deg find phase_g100 when magnitude_g100=1 fall=1
    if unity_phase_g100_deg > 0 or unity_phase_g100_deg < -360
      echo "stability: no pm_g100_deg, the phase at unity gain lies outside 0 to -360 degrees, so the margin is undefined"
    else
      let pm_g100_deg = 180 + unity_phase_g100_deg
      echo "pm_g100_deg = $&pm_g100_deg"
    end
  end
end

* common-mode loop
let magnitude_cm = mag(loop_cm)
let phase_cm = cph(loop_cm) * 180 / pi
if abs(op1.op_vd_cm_mv) > 40
  echo "stability: no pm_cm_deg, the differential output is 40 mV or more at the operating point"
else
  if magnitude_cm[0] < 1 or vecmin(magnitude_cm) > 1 or abs(phase_cm[0]) > 90
    echo "stability: no pm_cm_deg, the loop gain does not fall from above one with negative feedback at 1 Hz"
  else
    meas ac unity_phase_cm_deg find phase_cm when magnitude_cm=1 fall=1
    if unity_phase_cm_deg > 0 or unity_phase_cm_deg < -360
      echo "stability: no pm_cm_deg, the phase at unity gain lies outside 0 to -360 degrees, so the margin is undefined"
    else
      let pm_cm_deg = 180 + unity_phase_cm_deg
      echo "pm_cm_deg = $&pm_cm_deg"
    end
  end
end
.endc

.end
