Hall front end function bench, gain 400, +10 mT then -10 mT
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
* en rises just after the sequencer's count first starts phase 0 in reset (52
* ns), so the channel leaves reset a whole spinning period later, at 0.552 us,
* the longest wait that enable_us can include.
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 60n 0 61n {vdd})
renable enable_source en 1k
vrange range_source 0 0
rrange range_source range 1k

* field in mT
* Each level ends with the 4 chopping periods (1 us) that the measurement
* averages, 9 us or 6 loop time constants at ss_hot (105.5 kHz) after the step
* or after the release from reset. The start from reset is half the size of
* the step, so its common-mode transient (about 1.5 us at ss_hot) leaves no
* more residue.
vfield bfield 0 pwl(0 10 11u 10 11.01u -10 21u -10)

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
save bfield outp outn xdut.chop en
tran 2n 21u

let b = v(bfield)
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
let chop = v(xdut.chop)
wrdata function.txt b vd vc chop en
.endc

.end
