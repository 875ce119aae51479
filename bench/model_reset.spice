Hall front end model bench, the loops in reset
.include model_cells.spice
.include model_case.spice

vsupply vdd 0 {vdd}

* loops broken at GM2's inputs in reset: sense open, the shorts closed and
* the phase-0 feedback select of the range kept, so the short divides GM2's
* input with the feedback path
* GM1's gates have no DC path in reset, which spoils the other loops' .ac in
* a shared run, so these two have a run of their own.
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac 0.5 180
vfield bfield 0 0

vreference_r400 reference_r400 0 {vdd}
iref_r400 reference_r400 iref_r400 10u
riref_r400 reference_r400 iref_r400 5meg
xopen_r400 vdd 0 iref_r400 pa_r400 pb_r400 pc_r400 pd_r400 outp_r400 outn_r400
+ vdd 0 0 0 0 0 0 0 vdd 0 0 0 vdd 0
+ fbp_r400 fbn_r400 gp_r400 gn_r400 outp_r400 outn_r400 hall_core_open
lbreakp_r400 fbp_r400 gp_r400 1meg
lbreakn_r400 fbn_r400 gn_r400 1meg
cinjectp_r400 testp gp_r400 1m
cinjectn_r400 testn gn_r400 1m
xplate_r400 pa_r400 pb_r400 pc_r400 pd_r400 bfield hall_plate
cloadp_r400 outp_r400 0 10p
cloadn_r400 outn_r400 0 10p

vreference_r100 reference_r100 0 {vdd}
iref_r100 reference_r100 iref_r100 10u
riref_r100 reference_r100 iref_r100 5meg
xopen_r100 vdd 0 iref_r100 pa_r100 pb_r100 pc_r100 pd_r100 outp_r100 outn_r100
+ vdd 0 0 0 0 0 0 0 0 0 vdd 0 vdd 0
+ fbp_r100 fbn_r100 gp_r100 gn_r100 outp_r100 outn_r100 hall_core_open
lbreakp_r100 fbp_r100 gp_r100 1meg
lbreakn_r100 fbn_r100 gn_r100 1meg
cinjectp_r100 testp gp_r100 1m
cinjectn_r100 testn gn_r100 1m
xplate_r100 pa_r100 pb_r100 pc_r100 pd_r100 bfield hall_plate
cloadp_r100 outp_r100 0 10p
cloadn_r100 outn_r100 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
op
let reset_vd_g400 = v(outp_r400) - v(outn_r400)
let reset_vc_g400 = (v(outp_r400) + v(outn_r400)) / 2
echo "reset_vd_g400 = $&reset_vd_g400"
echo "reset_vc_g400 = $&reset_vc_g400"
ac dec 10 1 1g
let reset_g400 = -(v(fbp_r400) - v(fbn_r400)) / (v(gp_r400) - v(gn_r400))
let reset_g100 = -(v(fbp_r100) - v(fbn_r100)) / (v(gp_r100) - v(gn_r100))
wrdata model_reset_ac.txt real(reset_g400) imag(reset_g400) real(reset_g100) imag(reset_g100)
.endc

.end
