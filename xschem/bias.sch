v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=vhi}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=vlo}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=pbias}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=ptail}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=pcas}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=ncas}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=vpcm}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=nls}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=nsinkb}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=ncas2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {iref diode: 10 uA, L = 4 for a low output conductance in every copy} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mpb W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {copy of iref for the pmos reference} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mpbias W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos unit: 10 uA at W/L = 8/2, every mirror uses L = 2} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mpt W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of iref for the tail reference} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=Mptail W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l17 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 720 130 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {regular pmos unit for the gm tails: low gds at L = 4} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=Mpc W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l21 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {copy of iref for the cascode gate} 1530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=Mpcas W=3 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l25 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {long diode: at 1.62 V and 105 C (ss) it leaves the loads 130 mV and the pmos cascodes 80 mV over vdsat; L = 4 put the cascodes in triode there}  130 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=Mnc W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 350 0 1 {name=l29 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 680 320 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 290 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA into the ncas stack, from pbias as the sink replica is, so that both follow one current} 830 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Mncas W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l33 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l34 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l35 sig_type=std_logic lab=ncs[0]}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {cascode replica at 7 times the cascodes' current density: its extra vgs is the sinks' vds margin, about 60 mV at ss_hot} 1530 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rncas[36:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l37 sig_type=std_logic lab=ncs[0:36]}
C {devices/lab_pin.sym} 0 510 0 1 {name=l38 sig_type=std_logic lab=ncs[1:36],vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l39 sig_type=std_logic lab=vss}
T {37 string units, about 1.5 times the sinks' degeneration drop, so the folding nodes follow the resistor corner} 130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=Msb W=7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l40 sig_type=std_logic lab=nsinkb}
C {devices/lab_pin.sym} 680 480 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 450 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 480 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {8.75 uA for the fixed sink replica} 830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=Mnsinkb W=28 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l44 sig_type=std_logic lab=nsinkb}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l45 sig_type=std_logic lab=nsinkb}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l46 sig_type=std_logic lab=nsbs}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l47 sig_type=std_logic lab=vss}
T {replica of the fixed sinks at 1/4 current} 1530 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=Rnsinkb W=2.85 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 1 {name=l48 sig_type=std_logic lab=nsbs}
C {devices/lab_pin.sym} 0 670 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 sig_type=std_logic lab=vss}
T {4 x the 8.6 kohm sink degeneration} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=Rdiv[21:0] W=0.69 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 610 0 1 {name=l51 sig_type=std_logic lab=vhi,vd[1:10],vpcm,ve[1:10]}
C {devices/lab_pin.sym} 700 670 0 1 {name=l52 sig_type=std_logic lab=vd[1:10],vpcm,ve[1:10],vlo}
C {devices/lab_pin.sym} 680 640 0 0 {name=l53 sig_type=std_logic lab=vss}
T {40 kohm units across the plate's bias terminals: vpcm, the middle tap, is the plate's sense common mode; draws 1 uA of the 0.4 mA} 830 620 0 0 0.2 0.2 {}
T {filters the spinning steps on vm (0.8 pF x 110 kohm)} 1530 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cvpcm model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 1 {name=l56 sig_type=std_logic lab=vpcm}
C {devices/lab_pin.sym} 0 830 0 1 {name=l57 sig_type=std_logic lab=vss}
T {filters the spinning steps (0.8 pF at about 200 kohm)} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=Mvt W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 830 0 1 {name=l58 sig_type=std_logic lab=vit}
C {devices/lab_pin.sym} 680 800 0 0 {name=l59 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 770 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 800 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {10 uA tail of the v-to-i amplifier} 830 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=Mvia W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l62 sig_type=std_logic lab=via}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l63 sig_type=std_logic lab=vpcm}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l64 sig_type=std_logic lab=vit}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {v-to-i pair: L = 2 for offset} 1530 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=Mvib W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l66 sig_type=std_logic lab=vig}
C {devices/lab_pin.sym} -20 960 0 0 {name=l67 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 20 930 0 1 {name=l68 sig_type=std_logic lab=vit}
C {devices/lab_pin.sym} 20 960 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=Mvla W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l70 sig_type=std_logic lab=via}
C {devices/lab_pin.sym} 680 960 0 0 {name=l71 sig_type=std_logic lab=via}
C {devices/lab_pin.sym} 720 990 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 960 0 1 {name=l73 sig_type=std_logic lab=vss}
T {mirror load, long for gain} 830 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=Mvlb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l74 sig_type=std_logic lab=vig}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l75 sig_type=std_logic lab=via}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=Cvig model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 1 {name=l78 sig_type=std_logic lab=vig}
C {devices/lab_pin.sym} 0 1150 0 1 {name=l79 sig_type=std_logic lab=vss}
T {compensation of the v-to-i loop} 130 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1120 0 0 {name=Mvx W=32 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l80 sig_type=std_logic lab=vid}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l81 sig_type=std_logic lab=vig}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l82 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l83 sig_type=std_logic lab=vss}
T {wide lvt follower: a low gate voltage leaves the pair's output device 0.3 V} 830 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1120 0 0 {name=Rrep[24:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1090 0 1 {name=l84 sig_type=std_logic lab=vx,vx[1:24]}
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l85 sig_type=std_logic lab=vx[1:24],vss}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l86 sig_type=std_logic lab=vss}
T {25 string units: irep = vpcm / 25 kohm = 4 x the half-sink current, so the shift is 0.99 vpcm and the outputs sit near 0.8 V (27 left 0.76 V at ff_hot_low once the centre sat at vpcm)} 1530 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=Mvid W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l87 sig_type=std_logic lab=vid}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l88 sig_type=std_logic lab=vid}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {irep diode} 130 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1280 0 0 {name=Mvls W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l91 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l92 sig_type=std_logic lab=vid}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {1/4 of irep} 830 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=Mnls W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l95 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l96 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l98 sig_type=std_logic lab=vss}
T {replica of the half sinks} 1530 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mrefc W=48 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l200 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l201 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l202 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l203 sig_type=std_logic lab=vss}
T {cascode of the iref diode, the same as the plate drive's reference cascode, so both mirror halves share one drain voltage. Regular vt puts nref at 0.45 to 0.65 V, under iref by more than its vdsat} 130 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1440 0 0 {name=Mnb W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l320 sig_type=std_logic lab=npl}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l321 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1440 0 1 {name=l323 sig_type=std_logic lab=vss}
T {5 uA for the ncas2 source} 830 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1440 0 0 {name=Mpl W=80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l324 sig_type=std_logic lab=npl}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l325 sig_type=std_logic lab=npl}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l327 sig_type=std_logic lab=vdd}
T {wide diode, so the ncas2 source stays in saturation with 0.14 V across it (ss, 105 C, 1.62 V)} 1530 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=Mpu W=80 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l328 sig_type=std_logic lab=ncas2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l329 sig_type=std_logic lab=npl}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l331 sig_type=std_logic lab=vdd}
T {ncas2 source, 5 uA. At -40 C and 1.62 V it leaves saturation, which only widens the outer cascodes' margin} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=Mn2r W=14 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l332 sig_type=std_logic lab=ncas2}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l333 sig_type=std_logic lab=ncas2}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l334 sig_type=std_logic lab=ncr}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l335 sig_type=std_logic lab=vss}
T {outer cascode replica at the cascodes' current density} 830 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=Mor W=1.5 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l336 sig_type=std_logic lab=ncr}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l337 sig_type=std_logic lab=ncr}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l338 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l339 sig_type=std_logic lab=vss}
T {output device replica at 0.3 times its current density: ncr sits 0.15 to 0.2 V under the first-stage outputs, so the outer cascodes keep 50 to 120 mV over vdsat} 1530 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=Cncas model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l340 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l341 sig_type=std_logic lab=vss}
T {1 pF holds ncas against the common-mode swing of the folding nodes, which reaches it through the inner cascodes' gates (common-mode margin at ff, 105 C, 1.62 V: 18.9 deg without it, 25.0 with it)} 130 1740 0 0 0.2 0.2 {}
