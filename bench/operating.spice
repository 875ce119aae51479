Hall front end operating point, static phase 0, gain 400: transconductors, common modes, plate current and first-stage saturation margins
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

* saturation margins of the first stage's sinks, cascodes and loads, |vds| - |vdsat| in mV
* read before the dc sweep, which leaves the devices at its last point
let margin_msa_mv = (abs(@m.xcore.xopen.xfold.xmsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmsa.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_msb_mv = (abs(@m.xcore.xopen.xfold.xmsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmsb.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_mka_mv = (abs(@m.xcore.xopen.xfold.xmka.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmka.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_mkb_mv = (abs(@m.xcore.xopen.xfold.xmkb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmkb.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_mnca_mv = (abs(@m.xcore.xopen.xfold.xmnca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmnca.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_mncb_mv = (abs(@m.xcore.xopen.xfold.xmncb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmncb.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_mn2a_mv = (abs(@m.xcore.xopen.xfold.xmn2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmn2a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_mn2b_mv = (abs(@m.xcore.xopen.xfold.xmn2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xopen.xfold.xmn2b.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let margin_mpca_mv = (abs(@m.xcore.xopen.xfold.xmpca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xopen.xfold.xmpca.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let margin_mpcb_mv = (abs(@m.xcore.xopen.xfold.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xopen.xfold.xmpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let margin_mla_mv = (abs(@m.xcore.xopen.xfold.xmla.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xopen.xfold.xmla.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
let margin_mlb_mv = (abs(@m.xcore.xopen.xfold.xmlb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xopen.xfold.xmlb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_msa_mv = $&margin_msa_mv"
echo "margin_msb_mv = $&margin_msb_mv"
echo "margin_mka_mv = $&margin_mka_mv"
echo "margin_mkb_mv = $&margin_mkb_mv"
echo "margin_mnca_mv = $&margin_mnca_mv"
echo "margin_mncb_mv = $&margin_mncb_mv"
echo "margin_mn2a_mv = $&margin_mn2a_mv"
echo "margin_mn2b_mv = $&margin_mn2b_mv"
echo "margin_mpca_mv = $&margin_mpca_mv"
echo "margin_mpcb_mv = $&margin_mpcb_mv"
echo "margin_mla_mv = $&margin_mla_mv"
echo "margin_mlb_mv = $&margin_mlb_mv"
let margins = vector(12)
let margins[0] = margin_msa_mv
let margins[1] = margin_msb_mv
let margins[2] = margin_mka_mv
let margins[3] = margin_mkb_mv
let margins[4] = margin_mnca_mv
let margins[5] = margin_mncb_mv
let margins[6] = margin_mn2a_mv
let margins[7] = margin_mn2b_mv
let margins[8] = margin_mpca_mv
let margins[9] = margin_mpcb_mv
let margins[10] = margin_mla_mv
let margins[11] = margin_mlb_mv
let margin_worst_mv = vecmin(margins)
echo "margin_worst_mv = $&margin_worst_mv"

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
