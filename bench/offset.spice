Hall front end offset bench, zero field, gain 400 then gain 100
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
* no second instance, so both ranges share one run and range rises at
* range_at. Each range ends with 4 whole chopping periods (1 us) that the
* measurement averages.
* The sequencer's count starts at 52 ns, so the channel leaves reset at
* 0.552 us, chopping periods end at 0.052 us plus multiples of 0.25 us, and
* range_s loads at 0.052 us plus multiples of 0.5 us. The gain-400 window
* (8.302 to 9.302 us) starts 7.75 us after the release, 5 loop time
* constants at ss_hot (105.5 kHz), and range rises 32 ns before range_s loads
* at 9.552 us, 1.5 us ahead of the gain-100 window.
* settle=2 keeps that alignment and moves both windows at least twice as far
* from the release and from range_s (make offset-settling).
.param settle=1
.param enable_at=0.2u
.param range_at={9.52u+8u*(settle-1)}
.param stop_at={range_at+2.54u+1.5u*(settle-1)}
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
renable enable_source en 1k
vrange range_source 0 pwl(0 0 {range_at} 0 {range_at+1n} {vdd})
rrange range_source range 1k

* field in mT
vfield bfield 0 pwl(0 0 {stop_at} 0)

xdut vdd 0 clk en range iref pa pb pc pd outp outn hall_fe
xplate pa pb pc pd bfield hall_plate
cloadp outp 0 10p
cloadn outn 0 10p

* Both outputs start at the common mode, where a reset of several microseconds
* leaves them (a 12 us reset gave the same offsets within 0.4 uV), since the
* row is the settled offset of a channel enabled out of reset. The operating
* point has every switch open, because the co-simulated sequencer drives its
* outputs low until it runs, so both amplifier inputs float and mismatch rails
* one output. The gain-400 loop then takes about 8 us to recover, which moved
* the gain-400 figure by 7 and 10 uV in two samples at ss_cold.
.ic v(outp)=0.8 v(outn)=0.8

* A 2 ns step moves no offset of 10 samples at ss_cold by more than 0.06 uV
* against 1 ns (runs/offset_step.txt).
.tran 2n {stop_at}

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
wrdata offset_g400.txt b vd chop

setplot new
let time = tran1.time[tran1.split, tran1.last]
let b = tran1.b[tran1.split, tran1.last]
let vd = tran1.vd[tran1.split, tran1.last]
let chop = tran1.chop[tran1.split, tran1.last]
setscale time
wrdata offset_g100.txt b vd chop
.endc

.end
