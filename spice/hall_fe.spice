* hall front end: analog core and the channel with its sequencer

* core with its loops open
* GM2's inputs (gp, gn) are apart from chop_fb's outputs (fbp, fbn), and the
* string's inputs (sp, sn) are apart from the outputs, so the stability bench
* can break either loop.
.subckt hall_core_open vdd vss iref pa pb pc pd outp outn bias0 bias1 bias2 bias3
+ sense0 sense1 sense2 sense3 fb400_0 fb400_1 fb100_0 fb100_1 shorted chop fbp fbn gp gn sp sn
xbias vdd vss iref vhi vlo pbias ptail pcas ncas vpcm nls nsinkb ncas2 bias
xdrive vdd vss iref vm ncas plate_drive
xspin vdd vss vm pa pb pc pd in1p in1n vhi vlo bias0 bias1 bias2 bias3 sense0 sense1 sense2 sense3 shorted spin_matrix
xgm vdd vss in1p in1n gp gn fa fb ptail gm_core
xfb vdd vss t400p t400n t100p t100n fbp fbn fb400_0 fb400_1 fb100_0 fb100_1 shorted chop_fb
xfold vdd vss fa fb o1a o1b chop nsink nsinkb ncas pcas pbias ncas2 fold_cascode
xout vdd vss o1a o1b outp outn centre vpcm nsink pbias ptail out_stage
xstr vdd vss sp sn t100p t400p centre t400n t100n nls chop rstring
.ends hall_core_open

* core with both loops closed
.subckt hall_core vdd vss iref pa pb pc pd outp outn bias0 bias1 bias2 bias3 sense0 sense1 sense2 sense3
+ fb400_0 fb400_1 fb100_0 fb100_1 shorted chop
xopen vdd vss iref pa pb pc pd outp outn bias0 bias1 bias2 bias3 sense0 sense1 sense2 sense3
+ fb400_0 fb400_1 fb100_0 fb100_1 shorted chop in2p in2n in2p in2n outp outn hall_core_open
.ends hall_core

.subckt hall_fe vdd vss clk en range iref pa pb pc pd outp outn
xseq clk en range bias0 bias1 bias2 bias3 sense0 sense1 sense2 sense3 fb400_0 fb400_1 fb100_0 fb100_1
+ shorted chop range_s vdd vss sequencer_digital
xcore vdd vss iref pa pb pc pd outp outn bias0 bias1 bias2 bias3 sense0 sense1 sense2 sense3
+ fb400_0 fb400_1 fb100_0 fb100_1 shorted chop hall_core
.ends hall_fe
