v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=t100p}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=t400p}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=centre}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=t400n}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=t100n}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=nls}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=chop}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rfp[98:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=outp,fp[1:98]}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=fp[1:98],t100p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {RF, 99 units of 1 kohm: every section is the same unit, so the ratios hold over temperature} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=Rfn[98:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l4 sig_type=std_logic lab=outn,fn[1:98]}
C {devices/lab_pin.sym} 700 30 0 1 {name=l5 sig_type=std_logic lab=fn[1:98],t100n}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=Rmp0[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l7 sig_type=std_logic lab=t100p,mp0[1:2]}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l8 sig_type=std_logic lab=mp0[1:2],t400p}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {t100 to t400: 4 strands of 3 units, 750 ohm} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=Rgp0 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l10 sig_type=std_logic lab=t400p}
C {devices/lab_pin.sym} 0 190 0 1 {name=l11 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} -20 160 0 0 {name=l12 sig_type=std_logic lab=vss}
T {t400 to centre: 4 units in parallel, 250 ohm} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=Rmp1[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l13 sig_type=std_logic lab=t100p,mp1[1:2]}
C {devices/lab_pin.sym} 700 190 0 1 {name=l14 sig_type=std_logic lab=mp1[1:2],t400p}
C {devices/lab_pin.sym} 680 160 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=Rgp1 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l16 sig_type=std_logic lab=t400p}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l17 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=Rmp2[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 1 {name=l19 sig_type=std_logic lab=t100p,mp2[1:2]}
C {devices/lab_pin.sym} 0 350 0 1 {name=l20 sig_type=std_logic lab=mp2[1:2],t400p}
C {devices/lab_pin.sym} -20 320 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=Rgp2 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 1 {name=l22 sig_type=std_logic lab=t400p}
C {devices/lab_pin.sym} 700 350 0 1 {name=l23 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 680 320 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 320 0 0 {name=Rmp3[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l25 sig_type=std_logic lab=t100p,mp3[1:2]}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l26 sig_type=std_logic lab=mp3[1:2],t400p}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rgp3 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l28 sig_type=std_logic lab=t400p}
C {devices/lab_pin.sym} 0 510 0 1 {name=l29 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} -20 480 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=Rmn0[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 450 0 1 {name=l31 sig_type=std_logic lab=t100n,mn0[1:2]}
C {devices/lab_pin.sym} 700 510 0 1 {name=l32 sig_type=std_logic lab=mn0[1:2],t400n}
C {devices/lab_pin.sym} 680 480 0 0 {name=l33 sig_type=std_logic lab=vss}
T {t100 to t400: 4 strands of 3 units, 750 ohm} 830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 480 0 0 {name=Rgn0 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l34 sig_type=std_logic lab=t400n}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l35 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l36 sig_type=std_logic lab=vss}
T {t400 to centre: 4 units in parallel, 250 ohm} 1530 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=Rmn1[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 1 {name=l37 sig_type=std_logic lab=t100n,mn1[1:2]}
C {devices/lab_pin.sym} 0 670 0 1 {name=l38 sig_type=std_logic lab=mn1[1:2],t400n}
C {devices/lab_pin.sym} -20 640 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=Rgn1 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 610 0 1 {name=l40 sig_type=std_logic lab=t400n}
C {devices/lab_pin.sym} 700 670 0 1 {name=l41 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 680 640 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 640 0 0 {name=Rmn2[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 610 0 1 {name=l43 sig_type=std_logic lab=t100n,mn2[1:2]}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l44 sig_type=std_logic lab=mn2[1:2],t400n}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rgn2 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l46 sig_type=std_logic lab=t400n}
C {devices/lab_pin.sym} 0 830 0 1 {name=l47 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=Rmn3[2:0] W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 770 0 1 {name=l49 sig_type=std_logic lab=t100n,mn3[1:2]}
C {devices/lab_pin.sym} 700 830 0 1 {name=l50 sig_type=std_logic lab=mn3[1:2],t400n}
C {devices/lab_pin.sym} 680 800 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=Rgn3 W=2.85 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l52 sig_type=std_logic lab=t400n}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l53 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=Mnchop_b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l55 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} -20 960 0 0 {name=l56 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 20 990 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l58 sig_type=std_logic lab=vss}
T {driver of the sink swap} 130 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=Mpchop_b W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 1 {name=l59 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 680 960 0 0 {name=l60 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 720 930 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 960 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=Mnchop_t W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l63 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l64 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=Mpchop_t W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l67 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l68 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1120 0 0 {name=Mls1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l71 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 680 1120 0 0 {name=l72 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l74 sig_type=std_logic lab=vss}
T {half sink, 3.6 uA: (vcm - vpcm) / RF} 830 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=Mls2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=l75 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l76 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=Mw1s W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l79 sig_type=std_logic lab=t100p}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l80 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l81 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l82 sig_type=std_logic lab=vss}
T {sink swap on chop: their mismatch leaves as ripple} 130 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1280 0 0 {name=Mw2s W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l83 sig_type=std_logic lab=t100n}
C {devices/lab_pin.sym} 680 1280 0 0 {name=l84 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l85 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=Mw1x W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l87 sig_type=std_logic lab=t100n}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l88 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 1420 1310 0 1 {name=l89 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mw2x W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l91 sig_type=std_logic lab=t100p}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l92 sig_type=std_logic lab=chop_t}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l93 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1440 0 0 {name=Cfp model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l95 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l96 sig_type=std_logic lab=centre}
T {2 pF from each output: the centre follows the common mode above the taps' 1.6 MHz pole} 830 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1440 0 0 {name=Cfn model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1410 0 1 {name=l97 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l98 sig_type=std_logic lab=centre}
