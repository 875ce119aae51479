Hall front end gain bench, +/-12.5 mT at gain 400 then +/-50 mT at gain 100
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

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
* no second instance, so both ranges share one run and range rises at 21 us.
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable_source en 1k
vrange range_source 0 pwl(0 0 21u 0 21.001u {vdd})
rrange range_source range 1k

* field in mT
* The measurement averages the last 4 chopping periods (1 us) of each level. A
* gain-400 level lasts 10 us, so it settles for 9 us, 6 loop time constants at
* ss_hot (105.5 kHz). The first starts from the balanced output at en, half
* the others' step, and its 0.8 us more cover the start's common-mode
* transient (about 1.5 us there). A gain-100 level lasts 4 us, so it settles
* for 3 us, 9 time constants there (481 kHz), of which range_s can take the
* first 0.53 us.
vfield bfield 0 pwl(0 12.5 11u 12.5 11.01u -12.5 21u -12.5 21.01u 50 25u 50 25.01u -50 29u -50)

xdut vdd 0 clk en range iref pa pb pc pd outp outn hall_fe
xplate pa pb pc pd bfield hall_plate
cloadp outp 0 10p
cloadn outn 0 10p

.control
set num_threads=1
* The A devices force trtol to 1, which crowds time points after every clock
* edge, so xtrtol restores the default of 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=15
save vdd range bfield outp outn xdut.xcore.xopen.in1p xdut.xcore.xopen.in1n xdut.chop xdut.shorted
tran 2n 29u

let b = v(bfield)
let vd = v(outp) - v(outn)
let vs = v(xdut.xcore.xopen.in1p) - v(xdut.xcore.xopen.in1n)
let chop = v(xdut.chop)
let short = v(xdut.shorted)

* split the record where range rises
let count = length(time)
let split = floor(count - mean(v(range) gt v(vdd) / 2) * count + 0.5)
let before = split - 1
let last = count - 1

setplot new
let time = tran1.time[0, tran1.before]
let b = tran1.b[0, tran1.before]
let vd = tran1.vd[0, tran1.before]
let vs = tran1.vs[0, tran1.before]
let chop = tran1.chop[0, tran1.before]
let short = tran1.short[0, tran1.before]
setscale time
wrdata gain_g400.txt b vd vs chop short

setplot new
let time = tran1.time[tran1.split, tran1.last]
let b = tran1.b[tran1.split, tran1.last]
let vd = tran1.vd[tran1.split, tran1.last]
let vs = tran1.vs[tran1.split, tran1.last]
let chop = tran1.chop[tran1.split, tran1.last]
let short = tran1.short[tran1.split, tran1.last]
setscale time
wrdata gain_g100.txt b vd vs chop short
.endc

.end
