Hall front end model bench, block runs that set the model's parameters
.include model_cells.spice
.include model_case.spice

vsupply vdd 0 {vdd}

* gm_core alone at its channel bias, GM1 driven in one copy and GM2 in the other
xtail_gm ptail_gm ptail_gm vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
iref_gm ptail_gm 0 10u
vquiet_gm quiet_gm 0 0.45
vin_gm1p in_gm1p 0 dc 0.45 ac 0.5
vin_gm1n in_gm1n 0 dc 0.45 ac 0.5 180
vin_gm2p in_gm2p 0 dc 0.45 ac 0.5
vin_gm2n in_gm2n 0 dc 0.45 ac 0.5 180
xgm1 vdd 0 in_gm1p in_gm1n quiet_gm quiet_gm oa_gm1 ob_gm1 ptail_gm gm_core
xgm2 vdd 0 quiet_gm quiet_gm in_gm2p in_gm2n oa_gm2 ob_gm2 ptail_gm gm_core
voa_gm1 oa_gm1 0 0.46
vob_gm1 ob_gm1 0 0.46
voa_gm2 oa_gm2 0 0.46
vob_gm2 ob_gm2 0 0.46

* rstring alone with its level-shift sinks, outputs at 0.8 V driven differentially
xdiode_str nls_str nls_str 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
ishift_str vdd nls_str 3.6u
vchop_str chop_str 0 0
vcommon_str common_str 0 0.8
vdrive_str drive_str 0 dc 0 ac 1
eoutp_str outp_str common_str drive_str 0 0.5
eoutn_str outn_str common_str drive_str 0 -0.5
xstr vdd 0 outp_str outn_str t100p_str t400p_str centre_str t400n_str t100n_str nls_str chop_str rstring

* loops broken at GM2's inputs in static phase 0, as in the stability bench
* The breaks are shorts at DC, so these two are also the closed-loop static
* states at the negative fields. Each field carries the cancelling field on
* top, so that phase 0 alone sits where the chopped channel will settle.
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac 0.5 180
vfield_n400 field_n400 0 {field_cancel_mt - field_g400_mt}
vfield_n100 field_n100 0 {field_cancel_mt - field_g100_mt}

vreference_n400 reference_n400 0 {vdd}
iref_n400 reference_n400 iref_n400 10u
riref_n400 reference_n400 iref_n400 5meg
xopen_n400 vdd 0 iref_n400 pa_n400 pb_n400 pc_n400 pd_n400 outp_n400 outn_n400
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0
+ fbp_n400 fbn_n400 gp_n400 gn_n400 outp_n400 outn_n400 hall_core_open
lbreakp_n400 fbp_n400 gp_n400 1meg
lbreakn_n400 fbn_n400 gn_n400 1meg
cinjectp_n400 testp gp_n400 1m
cinjectn_n400 testn gn_n400 1m
xplate_n400 pa_n400 pb_n400 pc_n400 pd_n400 field_n400 hall_plate
cloadp_n400 outp_n400 0 10p
cloadn_n400 outn_n400 0 10p

vreference_n100 reference_n100 0 {vdd}
iref_n100 reference_n100 iref_n100 10u
riref_n100 reference_n100 iref_n100 5meg
xopen_n100 vdd 0 iref_n100 pa_n100 pb_n100 pc_n100 pd_n100 outp_n100 outn_n100
+ vdd 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0
+ fbp_n100 fbn_n100 gp_n100 gn_n100 outp_n100 outn_n100 hall_core_open
lbreakp_n100 fbp_n100 gp_n100 1meg
lbreakn_n100 fbn_n100 gn_n100 1meg
cinjectp_n100 testp gp_n100 1m
cinjectn_n100 testn gn_n100 1m
xplate_n100 pa_n100 pb_n100 pc_n100 pd_n100 field_n100 hall_plate
cloadp_n100 outp_n100 0 10p
cloadn_n100 outn_n100 0 10p

* closed loops in static phase 0 at the positive fields, driven by the field in the .ac
vfield_p400 field_p400 0 dc {field_cancel_mt + field_g400_mt} ac 1
vfield_p100 field_p100 0 dc {field_cancel_mt + field_g100_mt} ac 1

vreference_p400 reference_p400 0 {vdd}
iref_p400 reference_p400 iref_p400 10u
riref_p400 reference_p400 iref_p400 5meg
xcore_p400 vdd 0 iref_p400 pa_p400 pb_p400 pc_p400 pd_p400 outp_p400 outn_p400
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 hall_core
vprobe_p400 pa_p400 pa_plate_p400 0
xplate_p400 pa_plate_p400 pb_p400 pc_p400 pd_p400 field_p400 hall_plate
cloadp_p400 outp_p400 0 10p
cloadn_p400 outn_p400 0 10p

vreference_p100 reference_p100 0 {vdd}
iref_p100 reference_p100 iref_p100 10u
riref_p100 reference_p100 iref_p100 5meg
xcore_p100 vdd 0 iref_p100 pa_p100 pb_p100 pc_p100 pd_p100 outp_p100 outn_p100
+ vdd 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 hall_core
xplate_p100 pa_p100 pb_p100 pc_p100 pd_p100 field_p100 hall_plate
cloadp_p100 outp_p100 0 10p
cloadn_p100 outn_p100 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

* operating point, kept whole for the initial state of the transistor runs
op
set filetype=ascii
write model_op.raw
let plate_current_a = i(vprobe_p400)
echo "plate_current_a = $&plate_current_a"
let static_vd_p400 = v(outp_p400) - v(outn_p400)
let static_vs_p400 = v(xcore_p400.xopen.in1p) - v(xcore_p400.xopen.in1n)
let static_vc_p400 = (v(outp_p400) + v(outn_p400)) / 2
echo "static_vd_p400 = $&static_vd_p400"
echo "static_vs_p400 = $&static_vs_p400"
echo "static_vc_p400 = $&static_vc_p400"
let static_vd_n400 = v(outp_n400) - v(outn_n400)
let static_vs_n400 = v(xopen_n400.in1p) - v(xopen_n400.in1n)
let static_vc_n400 = (v(outp_n400) + v(outn_n400)) / 2
echo "static_vd_n400 = $&static_vd_n400"
echo "static_vs_n400 = $&static_vs_n400"
echo "static_vc_n400 = $&static_vc_n400"
let static_vd_p100 = v(outp_p100) - v(outn_p100)
let static_vs_p100 = v(xcore_p100.xopen.in1p) - v(xcore_p100.xopen.in1n)
let static_vc_p100 = (v(outp_p100) + v(outn_p100)) / 2
echo "static_vd_p100 = $&static_vd_p100"
echo "static_vs_p100 = $&static_vs_p100"
echo "static_vc_p100 = $&static_vc_p100"
let static_vd_n100 = v(outp_n100) - v(outn_n100)
let static_vs_n100 = v(xopen_n100.in1p) - v(xopen_n100.in1n)
let static_vc_n100 = (v(outp_n100) + v(outn_n100)) / 2
echo "static_vd_n100 = $&static_vd_n100"
echo "static_vs_n100 = $&static_vs_n100"
echo "static_vc_n100 = $&static_vc_n100"

* small-signal runs
ac dec 10 1 1g
let gm1 = mag(i(voa_gm1) - i(vob_gm1))
let gm2 = mag(i(vob_gm2) - i(voa_gm2))
let taps400 = v(t400p_str) - v(t400n_str)
let taps100 = v(t100p_str) - v(t100n_str)
let loop_g400 = -(v(fbp_n400) - v(fbn_n400)) / (v(gp_n400) - v(gn_n400))
let loop_g100 = -(v(fbp_n100) - v(fbn_n100)) / (v(gp_n100) - v(gn_n100))
let sense_g400 = v(xcore_p400.xopen.in1p) - v(xcore_p400.xopen.in1n)
let feedback_g400 = (v(xcore_p400.in2p) - v(xcore_p400.in2n)) / (v(outp_p400) - v(outn_p400))
let feedback_g100 = (v(xcore_p100.in2p) - v(xcore_p100.in2n)) / (v(outp_p100) - v(outn_p100))
wrdata model_ac.txt real(gm1) real(gm2) real(taps400) imag(taps400) real(taps100) imag(taps100) real(loop_g400) imag(loop_g400) real(loop_g100) imag(loop_g100) real(sense_g400) imag(sense_g400) real(feedback_g400) imag(feedback_g400) real(feedback_g100) imag(feedback_g100)
.endc

.end
