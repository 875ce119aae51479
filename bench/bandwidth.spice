Hall front end bandwidth bench, 2 mT step at gain 400 then 8 mT step at gain 100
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
* no second instance, so both ranges share one run and range rises at 18 us.
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable_source en 1k
vrange range_source 0 pwl(0 0 18u 0 18.001u {vdd})
rrange range_source range 1k

* field in mT
* The gain-400 step has 10 us, 6.6 loop time constants at ss_hot (105.5 kHz),
* and the gain-100 step 4.5 us, the 16 chopping periods that the fit needs.
* Ahead of the gain-400 step, 8 us at zero field leave under 0.1 mV of the
* start's common-mode transient at ss_hot, and ahead of the gain-100 step 3 us
* give 7 gain-100 time constants there (481 kHz) after range_s has moved.
vfield bfield 0 pwl(0 0 8u 0 8.01u 2 18u 2 18.01u 0 21u 0 21.01u 8 25.5u 8)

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
save vdd range bfield outp outn xdut.chop
tran 2n 25.5u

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
wrdata bandwidth_g400.txt b vd chop

setplot new
let time = tran1.time[tran1.split, tran1.last]
let b = tran1.b[tran1.split, tran1.last]
let vd = tran1.vd[tran1.split, tran1.last]
let chop = tran1.chop[tran1.split, tran1.last]
setscale time
wrdata bandwidth_g100.txt b vd chop
.endc

.end
