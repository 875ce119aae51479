v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=t400p}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=t400n}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=t100p}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=t100n}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=in2p}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=in2n}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=fb400_0}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=fb400_1}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=fb100_0}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=fb100_1}
C {devices/ipin.sym} -400 240 0 0 {name=p13 lab=shorted}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mnfb400_0_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=fb400_0_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fb400_0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {driver} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpfb400_0_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=fb400_0_b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=fb400_0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mnfb400_0_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=fb400_0_t}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=fb400_0_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=Mpfb400_0_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=fb400_0_t}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=fb400_0_b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=Mnfb400_1_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l17 sig_type=std_logic lab=fb400_1_b}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 sig_type=std_logic lab=fb400_1}
C {devices/lab_pin.sym} 720 190 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {driver} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=Mpfb400_1_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l21 sig_type=std_logic lab=fb400_1_b}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l22 sig_type=std_logic lab=fb400_1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mnfb400_1_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=fb400_1_t}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=fb400_1_b}
C {devices/lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=Mpfb400_1_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 1 {name=l29 sig_type=std_logic lab=fb400_1_t}
C {devices/lab_pin.sym} 680 320 0 0 {name=l30 sig_type=std_logic lab=fb400_1_b}
C {devices/lab_pin.sym} 720 290 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Mnfb100_0_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l33 sig_type=std_logic lab=fb100_0_b}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l34 sig_type=std_logic lab=fb100_0}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {driver} 1530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Mpfb100_0_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l37 sig_type=std_logic lab=fb100_0_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l38 sig_type=std_logic lab=fb100_0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Mnfb100_0_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l41 sig_type=std_logic lab=fb100_0_t}
C {devices/lab_pin.sym} 680 480 0 0 {name=l42 sig_type=std_logic lab=fb100_0_b}
C {devices/lab_pin.sym} 720 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=Mpfb100_0_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l45 sig_type=std_logic lab=fb100_0_t}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l46 sig_type=std_logic lab=fb100_0_b}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mnfb100_1_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 sig_type=std_logic lab=fb100_1_b}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=fb100_1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {driver} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=Mpfb100_1_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l53 sig_type=std_logic lab=fb100_1_b}
C {devices/lab_pin.sym} 680 640 0 0 {name=l54 sig_type=std_logic lab=fb100_1}
C {devices/lab_pin.sym} 720 610 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 640 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=Mnfb100_1_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l57 sig_type=std_logic lab=fb100_1_t}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l58 sig_type=std_logic lab=fb100_1_b}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mpfb100_1_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l61 sig_type=std_logic lab=fb100_1_t}
C {devices/lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=fb100_1_b}
C {devices/lab_pin.sym} 20 770 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mnshorted_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l65 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 680 800 0 0 {name=l66 sig_type=std_logic lab=shorted}
C {devices/lab_pin.sym} 720 830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {driver} 830 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=Mpshorted_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l69 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l70 sig_type=std_logic lab=shorted}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Mnshorted_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=shorted_t}
C {devices/lab_pin.sym} -20 960 0 0 {name=l74 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 20 990 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=Mpshorted_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 1 {name=l77 sig_type=std_logic lab=shorted_t}
C {devices/lab_pin.sym} 680 960 0 0 {name=l78 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 720 930 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 960 0 0 {name=Rs400p W=2.85 L=5.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l81 sig_type=std_logic lab=t400p}
C {devices/lab_pin.sym} 1400 990 0 1 {name=l82 sig_type=std_logic lab=s400p}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l83 sig_type=std_logic lab=vss}
T {750 ohm: GM2 sees about the plate's 1 kohm at gain 400 too} 1530 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=Rs400n W=2.85 L=5.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l84 sig_type=std_logic lab=t400n}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l85 sig_type=std_logic lab=s400n}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=Mna400p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l87 sig_type=std_logic lab=s400p}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l88 sig_type=std_logic lab=fb400_0_t}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l89 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l90 sig_type=std_logic lab=vss}
T {gain 400, straight; 6 um for low noise, and no divider current flows in it} 830 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1120 0 0 {name=Mpa400p W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l91 sig_type=std_logic lab=s400p}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l92 sig_type=std_logic lab=fb400_0_b}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l93 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=Mna400n W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l95 sig_type=std_logic lab=s400n}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l96 sig_type=std_logic lab=fb400_0_t}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l97 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1280 0 0 {name=Mpa400n W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l99 sig_type=std_logic lab=s400n}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l100 sig_type=std_logic lab=fb400_0_b}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l101 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=Mnb400p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l103 sig_type=std_logic lab=s400p}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l104 sig_type=std_logic lab=fb400_1_t}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l105 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l106 sig_type=std_logic lab=vss}
T {gain 400, crossed} 1530 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=Mpb400p W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l107 sig_type=std_logic lab=s400p}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l108 sig_type=std_logic lab=fb400_1_b}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l109 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1440 0 0 {name=Mnb400n W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l111 sig_type=std_logic lab=s400n}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l112 sig_type=std_logic lab=fb400_1_t}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l113 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1440 0 0 {name=Mpb400n W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l115 sig_type=std_logic lab=s400n}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l116 sig_type=std_logic lab=fb400_1_b}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l117 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Mna100p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l119 sig_type=std_logic lab=t100p}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l120 sig_type=std_logic lab=fb100_0_t}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l121 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l122 sig_type=std_logic lab=vss}
T {gain 100, straight; no divider current flows in it} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=Mpa100p W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l123 sig_type=std_logic lab=t100p}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l124 sig_type=std_logic lab=fb100_0_b}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l125 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=Mna100n W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l127 sig_type=std_logic lab=t100n}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l128 sig_type=std_logic lab=fb100_0_t}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l129 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=Mpa100n W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l131 sig_type=std_logic lab=t100n}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l132 sig_type=std_logic lab=fb100_0_b}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l133 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=Mnb100p W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l135 sig_type=std_logic lab=t100p}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l136 sig_type=std_logic lab=fb100_1_t}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l137 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 720 1760 0 1 {name=l138 sig_type=std_logic lab=vss}
T {gain 100, crossed} 830 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1760 0 0 {name=Mpb100p W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1790 0 1 {name=l139 sig_type=std_logic lab=t100p}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l140 sig_type=std_logic lab=fb100_1_b}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l141 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 1420 1760 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=Mnb100n W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l143 sig_type=std_logic lab=t100n}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l144 sig_type=std_logic lab=fb100_1_t}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l145 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1920 0 0 {name=Mpb100n W=6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l147 sig_type=std_logic lab=t100n}
C {devices/lab_pin.sym} 680 1920 0 0 {name=l148 sig_type=std_logic lab=fb100_1_b}
C {devices/lab_pin.sym} 720 1890 0 1 {name=l149 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 720 1920 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=Mnsh W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1890 0 1 {name=l151 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l152 sig_type=std_logic lab=shorted_t}
C {devices/lab_pin.sym} 1420 1950 0 1 {name=l153 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 1420 1920 0 1 {name=l154 sig_type=std_logic lab=vss}
T {slot-0 short of GM2's inputs} 1530 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=Mpsh W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l155 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l156 sig_type=std_logic lab=shorted_b}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l157 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 700 2080 0 0 {name=Cwin2p m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 2050 0 1 {name=l159 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 700 2110 0 1 {name=l160 sig_type=std_logic lab=vss}
T {route to GM2} 830 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 2080 0 0 {name=Cwin2n m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 2050 0 1 {name=l161 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 1400 2110 0 1 {name=l162 sig_type=std_logic lab=vss}
