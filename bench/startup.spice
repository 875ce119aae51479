Hall front end start-up bench, 10 us supply ramp, +10 mT, gain 400
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* no .temp here, because a deck's own .temp overrides the corner temperature
.include ../bench/channel.spice

.option klu

* supply, reference current and pins
* The reference current ramps with the supply, and en is pulled up to it.
vsupply vdd 0 pwl(0 0 10u {vdd})
iref_source vdd iref pwl(0 0 10u 10u)
riref vdd iref 5meg
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
renable vdd en 1k
rrange range 0 1k

* field in mT
* The record ends 14 us after the ramp, so a start-up of up to 10 us is resolved
* before the measurement's last 4 us.
vfield bfield 0 pwl(0 10 24u 10)

* channel starting with every node at 0 V
xdut vdd 0 clk en range iref pa pb pc pd outp outn hall_fe
xplate pa pb pc pd bfield hall_plate
cloadp outp 0 10p
cloadn outn 0 10p

* channel starting with both outputs at the supply
* The co-simulated sequencer starts once per ngspice process, so this second
* hall_core takes its controls from the sequencer inside xdut, and both starts
* share one run.
iref_high vdd iref_high pwl(0 0 10u 10u)
riref_high vdd iref_high 5meg
xhigh vdd 0 iref_high pa_high pb_high pc_high pd_high outp_high outn_high
+ xdut.bias0 xdut.bias1 xdut.bias2 xdut.bias3 xdut.sense0 xdut.sense1 xdut.sense2 xdut.sense3
+ xdut.fb400_0 xdut.fb400_1 xdut.fb100_0 xdut.fb100_1 xdut.shorted xdut.chop hall_core
xplate_high pa_high pb_high pc_high pd_high bfield hall_plate
cloadp_high outp_high 0 10p
cloadn_high outn_high 0 10p
* A precharged ADC load holds both outputs at the supply through the ramp and
* lets go when the ramp ends, the case of a stable state with both outputs high.
vhold hold 0 pwl(0 1 10u 1 10.01u 0)
sholdp vdd outp_high hold 0 switch_hold
sholdn vdd outn_high hold 0 switch_hold
.model switch_hold sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

.control
set num_threads=1
* The A devices force trtol to 1, which crowds time points after every clock
* edge, so xtrtol restores the default of 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=15
save vdd outp outn outp_high outn_high xdut.chop
tran 2n 24u uic

let chop = v(xdut.chop)
let vd = v(outp) - v(outn)
wrdata startup_zero.txt vdd vd chop
let vd = v(outp_high) - v(outn_high)
wrdata startup_high.txt vdd vd chop

* common mode of the released instance, lowest after the release and highest after that
let vc_high = (v(outp_high) + v(outn_high)) / 2
meas tran release_low_v min vc_high from=10.01u to=24u
meas tran release_low_at min_at vc_high from=10.01u to=24u
meas tran release_high_v max vc_high from=$&release_low_at to=24u
.endc

.end
