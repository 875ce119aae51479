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
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=nsink}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=pbias}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=ptail}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Moa W=28 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=o1a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {class-A output, 300 uA: its vgs sets the first-stage outputs at 0.90 to 0.94 V, which splits 1.62 V between three nmos levels below and the pmos load and cascode above} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mob W=28 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as Moa, for outn} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mla W=480 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {300 uA load, 30 x the unit; L = 4, since the string is the larger output load} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=Mlb W=480 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {as Mla, for outn} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=Rza W=2.85 L=213 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 190 0 1 {name=l18 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 680 160 0 0 {name=l19 sig_type=std_logic lab=vss}
T {24 kohm nulling resistor: its zero near 12 MHz adds lead to both loops} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=Rzb W=2.85 L=213 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l21 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l22 sig_type=std_logic lab=vss}
T {as Rza} 1530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=Cca model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l23 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 0 350 0 1 {name=l24 sig_type=std_logic lab=o1a}
T {0.58 pF Miller: GBW near 65 MHz at tt in one static phase} 130 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 320 0 0 {name=Ccb model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 290 0 1 {name=l25 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 700 350 0 1 {name=l26 sig_type=std_logic lab=o1b}
T {as Cca} 830 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 320 0 0 {name=Cwoutp m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l28 sig_type=std_logic lab=vss}
T {route to the pad} 1530 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 480 0 0 {name=Cwoutn m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 450 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 510 0 1 {name=l30 sig_type=std_logic lab=vss}
T {route to the pad} 130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=Mtb W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 480 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 510 0 1 {name=l33 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 720 480 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {follower bias, 52 uA} 830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 480 0 0 {name=Mfb W=50 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l35 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l36 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l38 sig_type=std_logic lab=cb}
T {centre follower: 1/gm near 1.6 kohm puts its pole with Cma and Cmb at 13 to 18 MHz} 1530 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=Cma model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l39 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 0 670 0 1 {name=l40 sig_type=std_logic lab=o1a}
T {2.89 pF common-mode Miller from the follower: Cm/Cc = 5 keeps the loop gain above one up to the output pole (2 pF left the crossover on a shelf near 0 dB)} 130 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 640 0 0 {name=Cmb model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 610 0 1 {name=l41 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 700 670 0 1 {name=l42 sig_type=std_logic lab=o1b}
T {as Cma} 830 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 640 0 0 {name=Mt1 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l44 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l45 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 1420 640 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {split tail, 9.1 uA: long, because the tails' mismatch over the pair's 12.5 uS is most of the centre's random error} 1530 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=Mt2 W=32 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {as Mt1} 130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=Rcm[2:0] W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l51 sig_type=std_logic lab=sc1,scm[1:2]}
C {devices/lab_pin.sym} 700 830 0 1 {name=l52 sig_type=std_logic lab=scm[1:2],sc2}
C {devices/lab_pin.sym} 680 800 0 0 {name=l53 sig_type=std_logic lab=vss}
T {60.8 kohm between the tails: 12.5 uS a side, so the proportional gain is 44 uS a side} 830 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=Mca W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l54 sig_type=std_logic lab=sc1}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l55 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l56 sig_type=std_logic lab=nxa}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l57 sig_type=std_logic lab=sc1}
T {centre side: 16/1 keeps the tails 200 mV over vdsat at ss_cold} 1530 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=Mcb W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l58 sig_type=std_logic lab=sc2}
C {devices/lab_pin.sym} -20 960 0 0 {name=l59 sig_type=std_logic lab=vpcm}
C {devices/lab_pin.sym} 20 990 0 1 {name=l60 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 20 960 0 1 {name=l61 sig_type=std_logic lab=sc2}
T {vpcm side, as Mca} 130 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 960 0 0 {name=Mnxa W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 1 {name=l62 sig_type=std_logic lab=nxa}
C {devices/lab_pin.sym} 680 960 0 0 {name=l63 sig_type=std_logic lab=nxa}
C {devices/lab_pin.sym} 720 990 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 960 0 1 {name=l65 sig_type=std_logic lab=vss}
T {centre-side diode: L = 4 for the mirror ratios, W = 32 keeps the pair's drains 190 mV over vdsat at ff_hot_low} 830 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=Mnx W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l66 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l67 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l69 sig_type=std_logic lab=vss}
T {vpcm-side diode, as Mnxa} 1530 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=Mny W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l70 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l71 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l73 sig_type=std_logic lab=vss}
T {proportional output, 1:1 with Mnx, taken from the sink replica} 130 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1120 0 0 {name=Mnz1 W=64 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l74 sig_type=std_logic lab=pzc}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l75 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l77 sig_type=std_logic lab=vss}
T {integrating output, 1:1 copy of the vpcm side} 830 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=Mcz1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l78 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l79 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l80 sig_type=std_logic lab=pzc}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l81 sig_type=std_logic lab=vss}
T {cascode, so that both copies see one drain voltage whatever x does; regular vt leaves x room down to about 0.5 V} 1530 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1280 0 0 {name=Mpz W=64 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l83 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l84 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {turns the vpcm side's copy round into x} 130 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1280 0 0 {name=Mpy W=64 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l87 sig_type=std_logic lab=pz}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l88 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {1:1 with Mpz} 830 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1280 0 0 {name=Mnz2 W=64 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l90 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l91 sig_type=std_logic lab=nxa}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l93 sig_type=std_logic lab=vss}
T {integrating output, 1:1 copy of the centre side} 1530 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mcz2 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l94 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l95 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l96 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l97 sig_type=std_logic lab=vss}
T {as Mcz1} 130 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1440 0 0 {name=Cx model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l98 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l99 sig_type=std_logic lab=vss}
T {9.8 pF integrator: with Rkx its zero sits at a few hundred kHz, far under the crossover} 830 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1440 0 0 {name=Mkx W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 1 {name=l100 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l101 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l102 sig_type=std_logic lab=skx}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l103 sig_type=std_logic lab=vss}
T {x to current out of nsink, 2.6 to 6.1 uA over the corners: lvt and 8/1 hold x near 1.0 V at tt, which leaves Mpy 0.22 V over vdsat at fs, 105 C, 1.62 V with 3 % strong sinks} 1530 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=Rkx[3:0] W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l104 sig_type=std_logic lab=skx,rkx[1:3]}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l105 sig_type=std_logic lab=rkx[1:3],vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l106 sig_type=std_logic lab=vss}
T {81 kohm: Gx over Cx sets the integrator's zero} 130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=Mtc W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l108 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l109 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {12.4 uA into the clamp reference at tt} 830 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=Mkr W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l111 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l112 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l113 sig_type=std_logic lab=skr}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l114 sig_type=std_logic lab=vss}
T {copy of Mkx and Rkx at 9.5 uA (tt): xr is where x would put Mkx at the clamp current, which falls to 8 uA at 1.62 V, where Mtc runs out of room} 1530 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=Rkr[3:0] W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l115 sig_type=std_logic lab=skr,rkr[1:3]}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l116 sig_type=std_logic lab=rkr[1:3],vss}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l117 sig_type=std_logic lab=vss}
T {as Rkx} 130 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1760 0 0 {name=Mxr W=64 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l118 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 680 1760 0 0 {name=l119 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l120 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 720 1760 0 1 {name=l121 sig_type=std_logic lab=xr}
T {wide, so that it and Mxc turn on in weak inversion; xg sits one vsg under xr} 830 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1760 0 0 {name=Rxg[15:0] W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1730 0 1 {name=l122 sig_type=std_logic lab=xg,rxg[1:15]}
C {devices/lab_pin.sym} 1400 1790 0 1 {name=l123 sig_type=std_logic lab=rxg[1:15],vss}
C {devices/lab_pin.sym} 1380 1760 0 0 {name=l124 sig_type=std_logic lab=vss}
T {324 kohm, 3 uA through Mxr} 1530 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=Mxc W=32 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l125 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l126 sig_type=std_logic lab=xg}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l128 sig_type=std_logic lab=x}
T {clamp: takes the integrating current once x reaches xr, a little above the highest operating point; half of Mxr, so that it leaks at most 0.22 uA with 3 % strong sinks (fs, 105 C, 1.62 V)} 130 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1920 0 0 {name=Mt5 W=19.1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1890 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1920 0 0 {name=l130 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l131 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 720 1920 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {fixed feed of nsink, 25 uA, set so that Mkx sits mid-range at tt} 830 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=Mnd W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1890 0 1 {name=l133 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l134 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1420 1950 0 1 {name=l135 sig_type=std_logic lab=nsd}
C {devices/lab_pin.sym} 1420 1920 0 1 {name=l136 sig_type=std_logic lab=vss}
T {replica of the common-mode sinks, 1/3.5} 1530 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=Rnd W=2.85 L=101 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l137 sig_type=std_logic lab=nsd}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l139 sig_type=std_logic lab=vss}
T {3.5 x the sink degeneration} 130 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2080 0 0 {name=Mrt W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 2080 0 0 {name=l141 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 720 2110 0 1 {name=l142 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 720 2080 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {GM2's tail at a tenth and the same density, so rt sits at GM2's tail voltage} 830 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 2080 0 0 {name=Rra W=2.85 L=57.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2050 0 1 {name=l144 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 1400 2110 0 1 {name=l145 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1380 2080 0 0 {name=l146 sig_type=std_logic lab=vss}
T {6.57 kohm, GM2's source resistor at a tenth of its current} 1530 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2240 0 0 {name=Rrb W=2.85 L=57.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l147 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l148 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l149 sig_type=std_logic lab=vss}
T {as Rra} 130 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2240 0 0 {name=Mra W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2210 0 1 {name=l150 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 680 2240 0 0 {name=l151 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 720 2270 0 1 {name=l152 sig_type=std_logic lab=nrd}
C {devices/lab_pin.sym} 720 2240 0 1 {name=l153 sig_type=std_logic lab=ra}
T {GM2's halves at a tenth, gates on the centre, which is GM2's input common mode} 830 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2240 0 0 {name=Mrb W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2210 0 1 {name=l154 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1380 2240 0 0 {name=l155 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 1420 2270 0 1 {name=l156 sig_type=std_logic lab=nrd}
C {devices/lab_pin.sym} 1420 2240 0 1 {name=l157 sig_type=std_logic lab=rb}
T {as Mra} 1530 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=Mrd W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l158 sig_type=std_logic lab=nrd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l159 sig_type=std_logic lab=nrd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l161 sig_type=std_logic lab=vss}
T {replica current diode: 16/2 keeps Mra and Mrb in saturation at fs, 105 C and 1.62 V (4/2 did not)} 130 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2400 0 0 {name=Mre W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l162 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l163 sig_type=std_logic lab=nrd}
C {devices/lab_pin.sym} 720 2430 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 2400 0 1 {name=l165 sig_type=std_logic lab=vss}
T {1:1 with Mrd} 830 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2400 0 0 {name=Mpr W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l167 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l168 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {turns the replica current round} 1530 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2560 0 0 {name=Mps W=11.4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l171 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l172 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 20 2560 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {1.43 x the replica into nsink = 10/(2 x 3.5), so each sink loses half of GM2's change} 130 2540 0 0 0.2 0.2 {}
