v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=in1p}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=in1n}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=in2p}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=in2n}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=oa}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=ob}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=ptail}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtail1 W=160 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {100 uA tail, one a pair so that its noise is common mode; L = 4 keeps GM2's common mode out of the loop} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=Rsa1 W=2.85 L=5.76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l5 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 700 30 0 1 {name=l6 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {0.8 kohm source resistor, 40 mV at 50 uA: half of the planned 1.6 kohm, for noise} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=Rsb1 W=2.85 L=5.76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l8 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l9 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=Mtail2 W=160 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l12 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {100 uA tail, one a pair so that its noise is common mode; L = 4 keeps GM2's common mode out of the loop} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=Rsa2 W=2.85 L=5.76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l15 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 700 190 0 1 {name=l16 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 680 160 0 0 {name=l17 sig_type=std_logic lab=vss}
T {0.8 kohm source resistor, 40 mV at 50 uA: half of the planned 1.6 kohm, for noise} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=Rsb2 W=2.85 L=5.76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l18 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l19 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M1a W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=in1p}
C {devices/lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=sa1}
T {GM1: 120 um2, body in its own well at the source} 130 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=M1b W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 1 {name=l25 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 680 320 0 0 {name=l26 sig_type=std_logic lab=in1n}
C {devices/lab_pin.sym} 720 290 0 1 {name=l27 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 720 320 0 1 {name=l28 sig_type=std_logic lab=sb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 320 0 0 {name=M2a W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l29 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l30 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l31 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l32 sig_type=std_logic lab=sa2}
T {GM2: the same as GM1, crossed to oa and ob for negative feedback} 1530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M2b W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l33 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 20 450 0 1 {name=l35 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=sb2}
