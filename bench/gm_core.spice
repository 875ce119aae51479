GM1 and GM2 transconductance ratio bench, the block alone at its channel bias
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../build/xschem/gm_core.spice

* tail bias as in the channel: 10 uA into a pfet_01v8 diode of one tenth of a tail
vsupply vdd 0 {vdd}
xref ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
iref ptail 0 10u

* inputs at the sense common mode, outputs held at the folding nodes
.param vin=0.45 vfold=0.46 drive1=0.5 drive2=0
vin1p in1p 0 dc {vin} ac {drive1}
vin1n in1n 0 dc {vin} ac {drive1} 180
vin2p in2p 0 dc {vin} ac {drive2}
vin2n in2n 0 dc {vin} ac {drive2} 180
voa oa 0 {vfold}
vob ob 0 {vfold}

xdut vdd 0 in1p in1n in2p in2n oa ob ptail gm_core

.control
set num_threads=1
op
let tail_ua = -i(vsupply) * 1e6 - 10
echo "tail_ua = $&tail_ua"

* GM1 driven, then GM2, at 1 kHz and at the chopping frequency
foreach freq 1k 4meg
  ac lin 1 $freq $freq
  let gm = mag(i(voa) - i(vob))
  set gm1_$freq = "$&gm"
end
alterparam drive1 = 0
alterparam drive2 = 0.5
reset
foreach freq 1k 4meg
  ac lin 1 $freq $freq
  let gm = mag(i(vob) - i(voa))
  set gm2_$freq = "$&gm"
end

let gm1_ms = $gm1_1k * 1000
let gm2_ms = $gm2_1k * 1000
let ratio_err_pct = ($gm1_1k / $gm2_1k - 1) * 100
let ratio_err_4mhz_pct = ($gm1_4meg / $gm2_4meg - 1) * 100
echo "gm1_ms = $&gm1_ms"
echo "gm2_ms = $&gm2_ms"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_err_4mhz_pct = $&ratio_err_4mhz_pct"
.endc

.end
