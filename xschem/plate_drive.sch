v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=vm}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mr0 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nr0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10 uA reference} 130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mr1 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA for the cascode gate} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mp0 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=pdx}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {reference unit, 10 uA at W/L = 8/2: every output device is the same instance, so the corner's size-dependent threshold shift cancels} 1530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=Mc0 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 sig_type=std_logic lab=pdx}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {reference cascode, the same instance as the output cascodes} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=Mpcg W=1 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l17 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 720 130 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {cascode gate diode: leaves the mirror 0.1 to 0.15 V over vdsat, and the L = 1 cascodes pass little of the plate's fixed drain voltage to it} 830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=Mp1[39:0] W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l21 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l22 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {40 units of the reference, 0.4 mA} 1530 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=Mc1[39:0] W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l25 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=pcg}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output cascode: raises the impedance seen by the spinning plate} 130 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 320 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 290 0 1 {name=l29 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 700 350 0 1 {name=l30 sig_type=std_logic lab=vss}
T {route to the spinning matrix} 830 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Mrc W=48 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l200 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 680 480 0 0 {name=l201 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 720 510 0 1 {name=l202 sig_type=std_logic lab=nr0}
C {devices/lab_pin.sym} 720 480 0 1 {name=l203 sig_type=std_logic lab=vss}
T {reference cascode: holds the mirror near its diode's drain voltage, so the plate current does not follow vdd. Regular vt keeps nr0 near 0.5 V, under pd0 (0.67 V at ss, -40 C, 1.62 V)} 830 460 0 0 0.2 0.2 {}
