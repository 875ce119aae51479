v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=vm}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=pa}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=pb}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=pc}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=inp}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=inn}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=bias0}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=bias1}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=bias2}
C {devices/ipin.sym} -400 240 0 0 {name=p13 lab=bias3}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=sense0}
C {devices/ipin.sym} -400 280 0 0 {name=p15 lab=sense1}
C {devices/ipin.sym} -400 300 0 0 {name=p16 lab=sense2}
C {devices/ipin.sym} -400 320 0 0 {name=p17 lab=sense3}
C {devices/ipin.sym} -400 340 0 0 {name=p18 lab=shorted}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mnbias0_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bias0_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpbias0_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=bias0_b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=bias0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mnbias0_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=bias0_t}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=bias0_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=Mpbias0_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=bias0_t}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=bias0_b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=Mnbias1_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l17 sig_type=std_logic lab=bias1_b}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 720 190 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=Mpbias1_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l21 sig_type=std_logic lab=bias1_b}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l22 sig_type=std_logic lab=bias1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mnbias1_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=bias1_t}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=bias1_b}
C {devices/lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=Mpbias1_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 1 {name=l29 sig_type=std_logic lab=bias1_t}
C {devices/lab_pin.sym} 680 320 0 0 {name=l30 sig_type=std_logic lab=bias1_b}
C {devices/lab_pin.sym} 720 290 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Mnbias2_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l33 sig_type=std_logic lab=bias2_b}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l34 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 1530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Mpbias2_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l37 sig_type=std_logic lab=bias2_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l38 sig_type=std_logic lab=bias2}
C {devices/lab_pin.sym} 20 450 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Mnbias2_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l41 sig_type=std_logic lab=bias2_t}
C {devices/lab_pin.sym} 680 480 0 0 {name=l42 sig_type=std_logic lab=bias2_b}
C {devices/lab_pin.sym} 720 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=Mpbias2_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l45 sig_type=std_logic lab=bias2_t}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l46 sig_type=std_logic lab=bias2_b}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mnbias3_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=bias3_b}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=Mpbias3_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l53 sig_type=std_logic lab=bias3_b}
C {devices/lab_pin.sym} 680 640 0 0 {name=l54 sig_type=std_logic lab=bias3}
C {devices/lab_pin.sym} 720 610 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=Mnbias3_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l57 sig_type=std_logic lab=bias3_t}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l58 sig_type=std_logic lab=bias3_b}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mpbias3_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l61 sig_type=std_logic lab=bias3_t}
C {devices/lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=bias3_b}
C {devices/lab_pin.sym} 20 770 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mnsense0_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l65 sig_type=std_logic lab=sense0_b}
C {devices/lab_pin.sym} 680 800 0 0 {name=l66 sig_type=std_logic lab=sense0}
C {devices/lab_pin.sym} 720 830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 830 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=Mpsense0_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l69 sig_type=std_logic lab=sense0_b}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l70 sig_type=std_logic lab=sense0}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Mnsense0_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=sense0_t}
C {devices/lab_pin.sym} -20 960 0 0 {name=l74 sig_type=std_logic lab=sense0_b}
C {devices/lab_pin.sym} 20 990 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=Mpsense0_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 1 {name=l77 sig_type=std_logic lab=sense0_t}
C {devices/lab_pin.sym} 680 960 0 0 {name=l78 sig_type=std_logic lab=sense0_b}
C {devices/lab_pin.sym} 720 930 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=Mnsense1_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l81 sig_type=std_logic lab=sense1_b}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l82 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l84 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 1530 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=Mpsense1_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l85 sig_type=std_logic lab=sense1_b}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l86 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=Mnsense1_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l89 sig_type=std_logic lab=sense1_t}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l90 sig_type=std_logic lab=sense1_b}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=Mpsense1_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l93 sig_type=std_logic lab=sense1_t}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l94 sig_type=std_logic lab=sense1_b}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=Mnsense2_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l97 sig_type=std_logic lab=sense2_b}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l98 sig_type=std_logic lab=sense2}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l100 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 130 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1280 0 0 {name=Mpsense2_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l101 sig_type=std_logic lab=sense2_b}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l102 sig_type=std_logic lab=sense2}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=Mnsense2_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l105 sig_type=std_logic lab=sense2_t}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l106 sig_type=std_logic lab=sense2_b}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=Mpsense2_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l109 sig_type=std_logic lab=sense2_t}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l110 sig_type=std_logic lab=sense2_b}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1440 0 0 {name=Mnsense3_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l113 sig_type=std_logic lab=sense3_b}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l114 sig_type=std_logic lab=sense3}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l116 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 830 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=Mpsense3_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l117 sig_type=std_logic lab=sense3_b}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l118 sig_type=std_logic lab=sense3}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Mnsense3_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l121 sig_type=std_logic lab=sense3_t}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l122 sig_type=std_logic lab=sense3_b}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=Mpsense3_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l125 sig_type=std_logic lab=sense3_t}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l126 sig_type=std_logic lab=sense3_b}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=Mnshorted_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l129 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l130 sig_type=std_logic lab=shorted}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {driver: 0.2 ns edges into the switch gates} 1530 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=Mpshorted_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l133 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l134 sig_type=std_logic lab=shorted}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=Mnshorted_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l137 sig_type=std_logic lab=shorted_t}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l138 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1760 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=Mpshorted_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l141 sig_type=std_logic lab=shorted_t}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l142 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1760 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=Mnbi0 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l145 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l146 sig_type=std_logic lab=bias0_t}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l147 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l148 sig_type=std_logic lab=vss}
T {bias in, phase 0: near 0.9 V both halves conduct, Ron under 100 ohm} 130 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1920 0 0 {name=Mpbi0 W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l149 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 680 1920 0 0 {name=l150 sig_type=std_logic lab=bias0_b}
C {devices/lab_pin.sym} 720 1890 0 1 {name=l151 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 720 1920 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=Mbo0 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1890 0 1 {name=l153 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l154 sig_type=std_logic lab=bias0_t}
C {devices/lab_pin.sym} 1420 1950 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1920 0 1 {name=l156 sig_type=std_logic lab=vss}
T {bias out, phase 0: nmos alone, a pmos at ground never conducts} 1530 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=Mnsp0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l157 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l158 sig_type=std_logic lab=sense0_t}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l159 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l160 sig_type=std_logic lab=vss}
T {sense +, phase 0: small, its pmos half trims the injection} 130 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2080 0 0 {name=Mpsp0 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2110 0 1 {name=l161 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 680 2080 0 0 {name=l162 sig_type=std_logic lab=sense0_b}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l163 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 2080 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2080 0 0 {name=Mnsn0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2050 0 1 {name=l165 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1380 2080 0 0 {name=l166 sig_type=std_logic lab=sense0_t}
C {devices/lab_pin.sym} 1420 2110 0 1 {name=l167 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1420 2080 0 1 {name=l168 sig_type=std_logic lab=vss}
T {sense -, phase 0} 1530 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=Mpsn0 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l169 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l170 sig_type=std_logic lab=sense0_b}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l171 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2240 0 0 {name=Mnbi1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2210 0 1 {name=l173 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 680 2240 0 0 {name=l174 sig_type=std_logic lab=bias1_t}
C {devices/lab_pin.sym} 720 2270 0 1 {name=l175 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 2240 0 1 {name=l176 sig_type=std_logic lab=vss}
T {bias in, phase 1: near 0.9 V both halves conduct, Ron under 100 ohm} 830 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2240 0 0 {name=Mpbi1 W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2270 0 1 {name=l177 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 1380 2240 0 0 {name=l178 sig_type=std_logic lab=bias1_b}
C {devices/lab_pin.sym} 1420 2210 0 1 {name=l179 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 2240 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Mbo1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l181 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l182 sig_type=std_logic lab=bias1_t}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l184 sig_type=std_logic lab=vss}
T {bias out, phase 1: nmos alone, a pmos at ground never conducts} 130 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=Mnsp1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l185 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l186 sig_type=std_logic lab=sense1_t}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l187 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l188 sig_type=std_logic lab=vss}
T {sense +, phase 1: small, its pmos half trims the injection} 830 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2400 0 0 {name=Mpsp1 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l189 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l190 sig_type=std_logic lab=sense1_b}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l191 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=Mnsn1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l193 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l194 sig_type=std_logic lab=sense1_t}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l195 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l196 sig_type=std_logic lab=vss}
T {sense -, phase 1} 130 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2560 0 0 {name=Mpsn1 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2590 0 1 {name=l197 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 680 2560 0 0 {name=l198 sig_type=std_logic lab=sense1_b}
C {devices/lab_pin.sym} 720 2530 0 1 {name=l199 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 2560 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2560 0 0 {name=Mnbi2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2530 0 1 {name=l201 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 1380 2560 0 0 {name=l202 sig_type=std_logic lab=bias2_t}
C {devices/lab_pin.sym} 1420 2590 0 1 {name=l203 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1420 2560 0 1 {name=l204 sig_type=std_logic lab=vss}
T {bias in, phase 2: near 0.9 V both halves conduct, Ron under 100 ohm} 1530 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2720 0 0 {name=Mpbi2 W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l205 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l206 sig_type=std_logic lab=bias2_b}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l207 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2720 0 0 {name=Mbo2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2690 0 1 {name=l209 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 680 2720 0 0 {name=l210 sig_type=std_logic lab=bias2_t}
C {devices/lab_pin.sym} 720 2750 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2720 0 1 {name=l212 sig_type=std_logic lab=vss}
T {bias out, phase 2: nmos alone, a pmos at ground never conducts} 830 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2720 0 0 {name=Mnsp2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2690 0 1 {name=l213 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1380 2720 0 0 {name=l214 sig_type=std_logic lab=sense2_t}
C {devices/lab_pin.sym} 1420 2750 0 1 {name=l215 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1420 2720 0 1 {name=l216 sig_type=std_logic lab=vss}
T {sense +, phase 2: small, its pmos half trims the injection} 1530 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2880 0 0 {name=Mpsp2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l217 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l218 sig_type=std_logic lab=sense2_b}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l219 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 2880 0 0 {name=Mnsn2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2850 0 1 {name=l221 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 680 2880 0 0 {name=l222 sig_type=std_logic lab=sense2_t}
C {devices/lab_pin.sym} 720 2910 0 1 {name=l223 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 2880 0 1 {name=l224 sig_type=std_logic lab=vss}
T {sense -, phase 2} 830 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2880 0 0 {name=Mpsn2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2910 0 1 {name=l225 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1380 2880 0 0 {name=l226 sig_type=std_logic lab=sense2_b}
C {devices/lab_pin.sym} 1420 2850 0 1 {name=l227 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1420 2880 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=Mnbi3 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l229 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l230 sig_type=std_logic lab=bias3_t}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l231 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l232 sig_type=std_logic lab=vss}
T {bias in, phase 3: near 0.9 V both halves conduct, Ron under 100 ohm} 130 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3040 0 0 {name=Mpbi3 W=40 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3070 0 1 {name=l233 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 680 3040 0 0 {name=l234 sig_type=std_logic lab=bias3_b}
C {devices/lab_pin.sym} 720 3010 0 1 {name=l235 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 3040 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3040 0 0 {name=Mbo3 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3010 0 1 {name=l237 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1380 3040 0 0 {name=l238 sig_type=std_logic lab=bias3_t}
C {devices/lab_pin.sym} 1420 3070 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 3040 0 1 {name=l240 sig_type=std_logic lab=vss}
T {bias out, phase 3: nmos alone, a pmos at ground never conducts} 1530 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=Mnsp3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l241 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l242 sig_type=std_logic lab=sense3_t}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l243 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l244 sig_type=std_logic lab=vss}
T {sense +, phase 3: small, its pmos half trims the injection} 130 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 3200 0 0 {name=Mpsp3 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3230 0 1 {name=l245 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l246 sig_type=std_logic lab=sense3_b}
C {devices/lab_pin.sym} 720 3170 0 1 {name=l247 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 3200 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3200 0 0 {name=Mnsn3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 0 1 {name=l249 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l250 sig_type=std_logic lab=sense3_t}
C {devices/lab_pin.sym} 1420 3230 0 1 {name=l251 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1420 3200 0 1 {name=l252 sig_type=std_logic lab=vss}
T {sense -, phase 3} 1530 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3360 0 0 {name=Mpsn3 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l253 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l254 sig_type=std_logic lab=sense3_b}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l255 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 3360 0 0 {name=Mnsh W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3330 0 1 {name=l257 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 680 3360 0 0 {name=l258 sig_type=std_logic lab=shorted_t}
C {devices/lab_pin.sym} 720 3390 0 1 {name=l259 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 3360 0 1 {name=l260 sig_type=std_logic lab=vss}
T {slot-0 short of GM1's inputs} 830 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3360 0 0 {name=Mpsh W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3390 0 1 {name=l261 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1380 3360 0 0 {name=l262 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 1420 3330 0 1 {name=l263 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1420 3360 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 3520 0 0 {name=Cwpa m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 3490 0 1 {name=l265 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 0 3550 0 1 {name=l266 sig_type=std_logic lab=vss}
T {plate terminal route} 130 3500 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 3520 0 0 {name=Cwpb m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 3490 0 1 {name=l267 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 700 3550 0 1 {name=l268 sig_type=std_logic lab=vss}
T {plate terminal route} 830 3500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 3520 0 0 {name=Cwpc m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 3490 0 1 {name=l269 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1400 3550 0 1 {name=l270 sig_type=std_logic lab=vss}
T {plate terminal route} 1530 3500 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3680 0 0 {name=Cwpd m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 3650 0 1 {name=l271 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 0 3710 0 1 {name=l272 sig_type=std_logic lab=vss}
T {plate terminal route} 130 3660 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 3680 0 0 {name=Cwinp m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 3650 0 1 {name=l273 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 700 3710 0 1 {name=l274 sig_type=std_logic lab=vss}
T {route to GM1} 830 3660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 3680 0 0 {name=Cwinn m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 3650 0 1 {name=l275 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1400 3710 0 1 {name=l276 sig_type=std_logic lab=vss}
