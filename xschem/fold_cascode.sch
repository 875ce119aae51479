v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=fa}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=o1a}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=o1b}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=chop}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=nsink}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=nsinkb}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=ncas}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=pcas}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=pbias}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=ncas2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mnchop_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {driver of both current choppers} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpchop_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mnchop_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=Mpchop_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=Msa W=112 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l17 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 sig_type=std_logic lab=nsinkb}
C {devices/lab_pin.sym} 720 190 0 1 {name=l19 sig_type=std_logic lab=nsa}
C {devices/lab_pin.sym} 720 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {fixed sink, 35 uA: wide for 0.1 V of vdsat; its mismatch is chopped} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=Rsa W=2.85 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l21 sig_type=std_logic lab=nsa}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l23 sig_type=std_logic lab=vss}
T {8.6 kohm: 0.3 V of degeneration cuts the sink noise} 1530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mka W=56 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l24 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 320 0 0 {name=l25 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 20 350 0 1 {name=l26 sig_type=std_logic lab=nka}
C {devices/lab_pin.sym} 20 320 0 1 {name=l27 sig_type=std_logic lab=vss}
T {cmfb sink, 85 uA: falls to zero when both outputs stick high; L = 1 keeps the common-mode pole high} 130 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=Rka W=5.7 L=56.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 1 {name=l28 sig_type=std_logic lab=nka}
C {devices/lab_pin.sym} 700 350 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 320 0 0 {name=l30 sig_type=std_logic lab=vss}
T {3.23 kohm degeneration, 0.3 V: four times the area of 2.85/28.3, which halves their offset term} 830 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Msb W=112 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l31 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l32 sig_type=std_logic lab=nsinkb}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l33 sig_type=std_logic lab=nsb}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rsb W=2.85 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l35 sig_type=std_logic lab=nsb}
C {devices/lab_pin.sym} 0 510 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Mkb W=56 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l38 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 680 480 0 0 {name=l39 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 720 510 0 1 {name=l40 sig_type=std_logic lab=nkb}
C {devices/lab_pin.sym} 720 480 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 480 0 0 {name=Rkb W=5.7 L=56.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l42 sig_type=std_logic lab=nkb}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mnsa W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l45 sig_type=std_logic lab=xna}
C {devices/lab_pin.sym} -20 640 0 0 {name=l46 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 20 670 0 1 {name=l47 sig_type=std_logic lab=yna}
C {devices/lab_pin.sym} 20 640 0 1 {name=l48 sig_type=std_logic lab=vss}
T {chopper A, straight: between the two nmos cascodes, at low impedance on both sides; W = 16, since at 1.62 V and 105 C (ss) the switches keep only 0.12 V of overdrive and W = 4 left up to 80 uV of offset from their mismatch} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=Mnsb W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l49 sig_type=std_logic lab=xnb}
C {devices/lab_pin.sym} 680 640 0 0 {name=l50 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 720 670 0 1 {name=l51 sig_type=std_logic lab=ynb}
C {devices/lab_pin.sym} 720 640 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=Mnxa W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l53 sig_type=std_logic lab=xna}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l54 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l55 sig_type=std_logic lab=ynb}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l56 sig_type=std_logic lab=vss}
T {chopper A, crossed} 1530 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mnxb W=16 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l57 sig_type=std_logic lab=xnb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l58 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 20 830 0 1 {name=l59 sig_type=std_logic lab=yna}
C {devices/lab_pin.sym} 20 800 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mnca W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l61 sig_type=std_logic lab=xna}
C {devices/lab_pin.sym} 680 800 0 0 {name=l62 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 720 830 0 1 {name=l63 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 720 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {inner nmos cascode: its drain resistance, gm ro times the folding node's, is the outer cascode's source resistance} 830 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=Mncb W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l65 sig_type=std_logic lab=xnb}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l66 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l67 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=Mpca W=400 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l69 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} -20 960 0 0 {name=l70 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 960 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {pmos cascode, unchopped: 1600 um2 for 0.27 mV of pair sigma; W/L = 100 takes 35 mV off its vsg at ss_cold and hands most of it to the loads, whose output resistance rises from 0.28 to 0.44 Mohm, so a threshold shift moves 0.67 times the current it did at 200/4; 70 mV over vdsat at ss_hot, 1.62 V. Two fingers share one drain, so the first-stage outputs keep the junction of 200/4; one finger cost 1 to 3 deg of common-mode margin at 105 C} 130 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 960 0 0 {name=Mpcb W=400 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 1 {name=l73 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 680 960 0 0 {name=l74 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 720 930 0 1 {name=l75 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=Mpsa W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8  spiceprefix=X}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l77 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l78 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l79 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {chopper B, straight: at the pmos cascode sources} 1530 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=Mpsb W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8  spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l81 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l82 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l83 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=Mpxa W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8  spiceprefix=X}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l85 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l86 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l87 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {chopper B, crossed} 830 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=Mpxb W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8  spiceprefix=X}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l89 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l90 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l91 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=Mla W=80 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l93 sig_type=std_logic lab=la}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {25 uA load, 2.5 x the unit; L = 8 opens the kit's longest bin (8 to 20 um), whose output conductance does not fall with L, so only the voltage across it raises its resistance: 0.34 V and 0.44 Mohm at ss_cold, 0.47 V and 0.94 Mohm at ss_hot (1.62 V)} 130 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1280 0 0 {name=Mlb W=80 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l97 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l98 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1400 1280 0 0 {name=Cwo1a m=1 value=15f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 1250 0 1 {name=l101 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 1400 1310 0 1 {name=l102 sig_type=std_logic lab=vss}
T {route to the output stage} 1530 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=Cwo1b m=1 value=15f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l103 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Mn2a W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l566top sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l566g sig_type=std_logic lab=ncas2}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l566bot sig_type=std_logic lab=yna}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l566b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=Mn2b W=60 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l571top sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l571g sig_type=std_logic lab=ncas2}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l571bot sig_type=std_logic lab=ynb}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l571b sig_type=std_logic lab=vss}
T {outer nmos cascode: outside the chopper, but its source sees the inner cascode's megohms, so its mismatch barely moves the current} 830 1580 0 0 0.2 0.2 {}
