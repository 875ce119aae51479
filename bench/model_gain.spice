Hall front end model bench, chopped transistor gain at one field and range
.include model_cells.spice
.include model_case.spice

.option klu

* supply and reference current
vsupply vdd 0 {vdd}
vreference reference 0 {vdd}
iref_source reference iref 10u
riref reference iref 5meg

* clock, enable and range
* Three quick clock edges load range_s through its synchroniser before the
* feedback chopper switches, because the sequencer leaves it unknown until then.
vclock_start clock_start 0 pwl(0 0 1n 0 1.2n {vdd} 2n {vdd} 2.2n 0 3n 0 3.2n {vdd} 4n {vdd} 4.2n 0 5n 0 5.2n {vdd} 6n {vdd} 6.2n 0)
vclock clock_source clock_start pulse(0 {vdd} 20n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 15n 0 15.2n {vdd})
renable enable_source en 1k
vrange range_source 0 {range_level * vdd}
rrange range_source range 1k

* field in mT
* The operating point is the static phase 0 of the block runs, with the
* cancelling field, and the field steps to its value as chopping starts.
vfield bfield 0 pwl(0 {field_op_mt} 15n {field_op_mt} 15.2n {field_mt})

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
save outp outn xdut.xcore.xopen.in1p xdut.xcore.xopen.in1n xdut.chop xdut.shorted
tran 1n 2.15u
let vd = v(outp) - v(outn)
let vs = v(xdut.xcore.xopen.in1p) - v(xdut.xcore.xopen.in1n)
let chop = v(xdut.chop)
let short = v(xdut.shorted)
wrdata model_gain.txt vd vs chop short
.endc

.end
