v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=o1a}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=o1b}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=centre}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vpcm}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vclamp}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=vlow}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=nsink}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Moa W=28 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {class-A output, 300 uA: its vgs sets the first-stage outputs at 0.90 to 0.94 V, which splits 1.62 V between three nmos levels below and the pmos load and cascode above}  130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mob W=28 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mla W=480 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {300 uA load, 30 x the unit; L = 4, since the string is the larger output load} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=Mlb W=480 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=Rza W=2.85 L=213 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 190 0 1 {name=l18 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 680 160 0 0 {name=l19 sig_type=std_logic lab=vss}
T {24 kohm nulling resistor: its zero near 12 MHz props up the common-mode loop} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=Rzb W=2.85 L=213 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l21 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=Cca model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l23 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 0 350 0 1 {name=l24 sig_type=std_logic lab=o1a}
T {0.58 pF Miller: GBW near 65 MHz at tt in one static phase} 130 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 320 0 0 {name=Ccb model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 290 0 1 {name=l25 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 700 350 0 1 {name=l26 sig_type=std_logic lab=o1b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=Mt1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l31 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 680 480 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 480 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {cmfb pair, 10 uA a side; split tails so that no dc flows in the degeneration} 830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 480 0 0 {name=Mt2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l35 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l36 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=Rcm[3:0] W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 1 {name=l39 sig_type=std_logic lab=sc1,scm[1:3]}
C {devices/lab_pin.sym} 0 670 0 1 {name=l40 sig_type=std_logic lab=scm[1:3],sc2}
C {devices/lab_pin.sym} -20 640 0 0 {name=l41 sig_type=std_logic lab=vss}
T {83 kohm between the sources: a linear range of about 0.8 V} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 640 0 0 {name=Mca W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l42 sig_type=std_logic lab=nxa}
C {devices/lab_pin.sym} 680 640 0 0 {name=l43 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 720 610 0 1 {name=l44 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 720 640 0 1 {name=l45 sig_type=std_logic lab=sc1}
T {centre side} 830 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 640 0 0 {name=Mcb W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l46 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l47 sig_type=std_logic lab=vpcm}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l48 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l49 sig_type=std_logic lab=sc2}
T {reference side, into the mirror} 1530 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=Mt3 W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l50 sig_type=std_logic lab=sc3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 770 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {high clamp, 40 uA: takes the sinks down when the centre passes vclamp, which frees the outputs from the supply; wide, and 0.29 V away, so that it is fully off in normal operation} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=Mcc W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 800 0 0 {name=l55 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 720 770 0 1 {name=l56 sig_type=std_logic lab=sc3}
C {devices/lab_pin.sym} 720 800 0 1 {name=l57 sig_type=std_logic lab=sc3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=Mcd W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l58 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l59 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l60 sig_type=std_logic lab=sc3}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l61 sig_type=std_logic lab=sc3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=Mt4 W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l62 sig_type=std_logic lab=sc4}
C {devices/lab_pin.sym} -20 960 0 0 {name=l63 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 930 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {low clamp, 20 uA: releases more sink when the centre drops under vlow} 130 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 960 0 0 {name=Mce W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 960 0 0 {name=l67 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 720 930 0 1 {name=l68 sig_type=std_logic lab=sc4}
C {devices/lab_pin.sym} 720 960 0 1 {name=l69 sig_type=std_logic lab=sc4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 960 0 0 {name=Mcf W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l70 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l71 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l72 sig_type=std_logic lab=sc4}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l73 sig_type=std_logic lab=sc4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=Mnx W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l74 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l75 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l77 sig_type=std_logic lab=vss}
T {sum of the reference-side currents; lvt and wide, so that the low clamp keeps its headroom} 130 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1120 0 0 {name=Mny W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l78 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l79 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l81 sig_type=std_logic lab=vss}
T {taken from the fixed current} 830 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1120 0 0 {name=Mt5 W=46.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l82 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l83 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {58.3 uA fixed current into the sink replica; the trim takes part of it, within its range at every corner} 1530 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=Mnd W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l86 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l87 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l88 sig_type=std_logic lab=nsd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l89 sig_type=std_logic lab=vss}
T {replica of the cmfb sinks, 1/3.5} 130 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1280 0 0 {name=Rnd W=2.85 L=101 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1250 0 1 {name=l90 sig_type=std_logic lab=nsd}
C {devices/lab_pin.sym} 700 1310 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l92 sig_type=std_logic lab=vss}
T {3.5 x the sink degeneration} 830 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1280 0 0 {name=Mt6 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l93 sig_type=std_logic lab=sta}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {slow centre trim: 5 uA a side slews the 10 pF in about 1 us at power-up} 1530 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=Mia W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l97 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l98 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l99 sig_type=std_logic lab=sta}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1440 0 0 {name=Mib W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l101 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l102 sig_type=std_logic lab=vpcm}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l103 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=Mma W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l105 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l106 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Mmb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l109 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l110 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1600 0 0 {name=Ci model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l113 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l114 sig_type=std_logic lab=vss}
T {10 pF integrator: the trim crosses over near 200 kHz, far under the common-mode loop} 830 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=Mnc W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l115 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l116 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l117 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l118 sig_type=std_logic lab=vss}
T {current taken from the sink replica; lvt, so that the amplifier never rails} 1530 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=Rnc[11:0] W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l119 sig_type=std_logic lab=ncs,ncr[1:11]}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l120 sig_type=std_logic lab=ncr[1:11],vss}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l121 sig_type=std_logic lab=vss}
T {480 kohm: W = 2 lets the trim span about 2.8 uA, 10 uA at the sinks, which the fast loop absorbs without railing} 130 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1760 0 0 {name=Cwoutp m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l122 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 1790 0 1 {name=l123 sig_type=std_logic lab=vss}
T {route to the pad} 830 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1760 0 0 {name=Cwoutn m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l124 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=Mt7 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l126 sig_type=std_logic lab=stb}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l127 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 700 2400 0 0 {name=Rtr[11:0] W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l130 sig_type=std_logic lab=sta,str[1:11]}
C {devices/lab_pin.sym} 700 2430 0 1 {name=l131 sig_type=std_logic lab=str[1:11],stb}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l132 sig_type=std_logic lab=vss}
T {250 kohm between the sources: about 4 uS, so the trim stays slow} 830 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=Cma model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l133 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l134 sig_type=std_logic lab=o1a}
T {3 pF from the centre: Miller capacitance for the common mode alone, so the fast feedback can be strong} 130 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2600 0 0 {name=Cmb model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2570 0 1 {name=l135 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 700 2630 0 1 {name=l136 sig_type=std_logic lab=o1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2700 0 0 {name=Mnxa W=5.33 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l300 sig_type=std_logic lab=nxa}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l301 sig_type=std_logic lab=nxa}
C {devices/lab_pin.sym} 720 2730 0 1 {name=l302 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2700 0 1 {name=l303 sig_type=std_logic lab=vss}
T {dummy diode at the density of nx, so the centre side of the cmfb pair sees the reference side's drain voltage} 830 2680 0 0 0.2 0.2 {}
