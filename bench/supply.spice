Hall front end supply current bench, gain 400, zero field
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* no .temp here, because a deck's own .temp overrides the corner temperature
.include ../bench/channel.spice

.option klu

* supply and reference current
* The reference current has its own rail, so vsupply carries the channel's
* current alone, plate bias included.
vsupply vdd 0 {vdd}
vreference reference 0 {vdd}
iref_source reference iref 10u
riref reference iref 5meg

* clock, enable and range
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 7.6125n 15.625n)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable_source en 1k
vrange range_source 0 0
rrange range_source range 1k

* field in mT
vfield bfield 0 pwl(0 0 5u 0)

xdut vdd 0 clk en range iref pa pb pc pd outp outn hall_fe
xplate pa pb pc pd bfield hall_plate
cloadp outp 0 10p
cloadn outn 0 10p

.control
set num_threads=1
* The A devices force trtol to 1, which crowds time points after every clock
* edge, so xtrtol restores the default of 7.
set xtrtol=7
save vdd vsupply#branch xdut.chop
tran 2n 5u

* mean over 3 to 5 us, four whole spinning periods of 500 ns, after the start's
* common-mode transient
* A failed meas leaves its vector as it was, so the check starts from 0.
let half = v(vdd)[0] / 2
let chop_last = 0
meas tran vsupply_mean avg i(vsupply) from=3u to=5u
meas tran chop_last when v(xdut.chop)=$&half rise=4 from=3u to=5u
if chop_last < 3u
  echo "supply: chop does not toggle from 3 to 5 us, so the sequencer is not running"
  quit 1
end
let idd_ma = -vsupply_mean * 1000
echo "idd_ma = $&idd_ma"
.endc

.end
