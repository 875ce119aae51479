Hall front end linearity bench, nine fields at gain 400 then nine at gain 100
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* field point lengths
* Each point averages its last 2 chopping periods (0.5 us, one spinning period).
* A gain-400 point settles for 10.7 us before that, 7.1 loop time constants at
* ss_hot (105.5 kHz), and a gain-100 point for 2.4 us, 7.3 time constants there
* (481 kHz).
.param point400=11.2u
.param point100=2.9u
* The first point starts from the balanced output at en with a step four times
* the others', and range_s can take 0.53 us of the first gain-100 point, whose
* step is eight times the others'. lead and turn leave each of them no more
* residue than the other points.
.param lead=4u
.param turn=1u

* no .temp here, because a deck's own .temp overrides the corner temperature
.include ../bench/channel.spice

.option klu

* supply and reference current
vsupply vdd 0 {vdd}
vreference reference 0 {vdd}
iref_source reference iref 10u
riref reference iref 5meg

* clock, enable and range
* The co-simulated sequencer starts once per ngspice process, with no reset and
* no second instance, so both ranges share one run and range rises after the
* ninth point.
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable_source en 1k
vrange range_source 0 pwl(0 0 {lead+9*point400} 0 {lead+9*point400+1e-9} {vdd})
rrange range_source range 1k

* field in mT, -25 to +25 at gain 400 then -100 to +100 at gain 100
vfield bfield 0 pwl(0 -25
+ {lead+1*point400} -25 {lead+1*point400+1e-8} -18.75
+ {lead+2*point400} -18.75 {lead+2*point400+1e-8} -12.5
+ {lead+3*point400} -12.5 {lead+3*point400+1e-8} -6.25
+ {lead+4*point400} -6.25 {lead+4*point400+1e-8} 0
+ {lead+5*point400} 0 {lead+5*point400+1e-8} 6.25
+ {lead+6*point400} 6.25 {lead+6*point400+1e-8} 12.5
+ {lead+7*point400} 12.5 {lead+7*point400+1e-8} 18.75
+ {lead+8*point400} 18.75 {lead+8*point400+1e-8} 25
+ {lead+9*point400} 25 {lead+9*point400+1e-8} -100
+ {lead+9*point400+turn+1*point100} -100 {lead+9*point400+turn+1*point100+1e-8} -75
+ {lead+9*point400+turn+2*point100} -75 {lead+9*point400+turn+2*point100+1e-8} -50
+ {lead+9*point400+turn+3*point100} -50 {lead+9*point400+turn+3*point100+1e-8} -25
+ {lead+9*point400+turn+4*point100} -25 {lead+9*point400+turn+4*point100+1e-8} 0
+ {lead+9*point400+turn+5*point100} 0 {lead+9*point400+turn+5*point100+1e-8} 25
+ {lead+9*point400+turn+6*point100} 25 {lead+9*point400+turn+6*point100+1e-8} 50
+ {lead+9*point400+turn+7*point100} 50 {lead+9*point400+turn+7*point100+1e-8} 75
+ {lead+9*point400+turn+8*point100} 75 {lead+9*point400+turn+8*point100+1e-8} 100
+ {lead+9*point400+turn+9*point100} 100)

xdut vdd 0 clk en range iref pa pb pc pd outp outn hall_fe
xplate pa pb pc pd bfield hall_plate
cloadp outp 0 10p
cloadn outn 0 10p

.tran 2n {lead+9*point400+turn+9*point100}

.control
set num_threads=1
* The A devices force trtol to 1, which crowds time points after every clock
* edge, so xtrtol restores the default of 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=15
save vdd range bfield outp outn xdut.chop
run

let b = v(bfield)
let vd = v(outp) - v(outn)
let chop = v(xdut.chop)

* split the record where range rises
let count = length(time)
let split = floor(count - mean(v(range) gt v(vdd) / 2) * count + 0.5)
let before = split - 1
let last = count - 1

setplot new
let time = tran1.time[0, tran1.before]
let b = tran1.b[0, tran1.before]
let vd = tran1.vd[0, tran1.before]
let chop = tran1.chop[0, tran1.before]
setscale time
wrdata linearity_g400.txt b vd chop

setplot new
let time = tran1.time[tran1.split, tran1.last]
let b = tran1.b[tran1.split, tran1.last]
let vd = tran1.vd[tran1.split, tran1.last]
let chop = tran1.chop[tran1.split, tran1.last]
setscale time
wrdata linearity_g100.txt b vd chop
.endc

.end
