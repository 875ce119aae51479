Hall front end loop stability, static phase 0, gain 400, gain 100 and common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* no .temp here, because a deck's own .temp overrides the corner temperature
.include ../bench/channel.spice

* supply and field
* +49.875 mT cancels the plate's own offset in phase 0, so the outputs sit near
* zero instead of twice full scale at gain 400.
vsupply vdd 0 {vdd}
vfield bfield 0 49.875

* Each loop is broken by a 0 V source in series and a 0 A source across the
* break, which carry only the ac test signal. Middlebrook's combination of a
* voltage run and a current run keeps the loading on both sides of the break,
* and no element of extreme value enters the matrix (1 MH and 1 mF breaks gave a
* wrong common-mode loop gain above 1 MHz at ss_hot_high).

* differential loop at gain 400, broken at GM2's inputs
vreference_g400 reference_g400 0 {vdd}
iref_g400 reference_g400 iref_g400 10u
riref_g400 reference_g400 iref_g400 5meg
xcore_g400 vdd 0 iref_g400 pa_g400 pb_g400 pc_g400 pd_g400 outp_g400 outn_g400
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0
+ fbp_g400 fbn_g400 gp_g400 gn_g400 outp_g400 outn_g400 hall_core_open
vinjectp_g400 gp_g400 fbp_g400 dc 0 ac 1
vinjectn_g400 gn_g400 fbn_g400 dc 0 ac 1 180
iinjectp_g400 0 fbp_g400 dc 0 ac 0
iinjectn_g400 0 fbn_g400 dc 0 ac 0 180
xplate_g400 pa_g400 pb_g400 pc_g400 pd_g400 bfield hall_plate
cloadp_g400 outp_g400 0 10p
cloadn_g400 outn_g400 0 10p

* differential loop at gain 100, broken at GM2's inputs
vreference_g100 reference_g100 0 {vdd}
iref_g100 reference_g100 iref_g100 10u
riref_g100 reference_g100 iref_g100 5meg
xcore_g100 vdd 0 iref_g100 pa_g100 pb_g100 pc_g100 pd_g100 outp_g100 outn_g100
+ vdd 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0
+ fbp_g100 fbn_g100 gp_g100 gn_g100 outp_g100 outn_g100 hall_core_open
vinjectp_g100 gp_g100 fbp_g100 dc 0 ac 1
vinjectn_g100 gn_g100 fbn_g100 dc 0 ac 1 180
iinjectp_g100 0 fbp_g100 dc 0 ac 0
iinjectn_g100 0 fbn_g100 dc 0 ac 0 180
xplate_g100 pa_g100 pb_g100 pc_g100 pd_g100 bfield hall_plate
cloadp_g100 outp_g100 0 10p
cloadn_g100 outn_g100 0 10p

* common-mode loop at gain 400, broken between the outputs and the string
vreference_cm reference_cm 0 {vdd}
iref_cm reference_cm iref_cm 10u
riref_cm reference_cm iref_cm 5meg
xcore_cm vdd 0 iref_cm pa_cm pb_cm pc_cm pd_cm outp_cm outn_cm
+ vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0
+ fb_cmp fb_cmn fb_cmp fb_cmn sp_cm sn_cm hall_core_open
vinjectp_cm sp_cm outp_cm dc 0 ac 1
vinjectn_cm sn_cm outn_cm dc 0 ac 1
iinjectp_cm 0 outp_cm dc 0 ac 0
iinjectn_cm 0 outn_cm dc 0 ac 0
xplate_cm pa_cm pb_cm pc_cm pd_cm bfield hall_plate
cloadp_cm outp_cm 0 10p
cloadn_cm outn_cm 0 10p

.control
set num_threads=1

* operating point
op
let op_vd_g400_mv = (v(outp_g400) - v(outn_g400)) * 1000
let op_vd_g100_mv = (v(outp_g100) - v(outn_g100)) * 1000
let op_vd_cm_mv = (v(outp_cm) - v(outn_cm)) * 1000
echo "op_vd_g400_mv = $&op_vd_g400_mv"
echo "op_vd_g100_mv = $&op_vd_g100_mv"
echo "op_vd_cm_mv = $&op_vd_cm_mv"

* closed-loop gain of each differential circuit at DC, where the breaks are closed
* It shows that each instance is the range under test, whatever range_s would be.
dc vfield 49.825 49.925 0.05
let cl_g400 = (v(outp_g400)[2] - v(outn_g400)[2] - v(outp_g400)[0] + v(outn_g400)[0]) / (v(pb_g400)[2] - v(pd_g400)[2] - v(pb_g400)[0] + v(pd_g400)[0])
let cl_g100 = (v(outp_g100)[2] - v(outn_g100)[2] - v(outp_g100)[0] + v(outn_g100)[0]) / (v(pb_g100)[2] - v(pd_g100)[2] - v(pb_g100)[0] + v(pd_g100)[0])
echo "cl_g400 = $&cl_g400"
echo "cl_g100 = $&cl_g100"

* voltage run: the returned side's response to 1 V across each break
ac dec 100 1 10g
let returned_g400 = (v(fbp_g400) - v(fbn_g400)) / 2
let returned_g100 = (v(fbp_g100) - v(fbn_g100)) / 2
let returned_cm = (v(outp_cm) + v(outn_cm)) / 2

* current run: the share of 1 A that comes back through each series source
alter @vinjectp_g400[acmag] = 0
alter @vinjectn_g400[acmag] = 0
alter @vinjectp_g100[acmag] = 0
alter @vinjectn_g100[acmag] = 0
alter @vinjectp_cm[acmag] = 0
alter @vinjectn_cm[acmag] = 0
alter @iinjectp_g400[acmag] = 1
alter @iinjectn_g400[acmag] = 1
alter @iinjectp_g100[acmag] = 1
alter @iinjectn_g100[acmag] = 1
alter @iinjectp_cm[acmag] = 1
alter @iinjectn_cm[acmag] = 1
ac dec 100 1 10g
let through_g400 = (i(vinjectp_g400) - i(vinjectn_g400)) / 2
let through_g100 = (i(vinjectp_g100) - i(vinjectn_g100)) / 2
let through_cm = (i(vinjectp_cm) + i(vinjectn_cm)) / 2

* loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_g400 = -ac1.returned_g400 / (ac1.returned_g400 + 1)
let ti_g400 = -(1 + through_g400) / through_g400
let loop_g400 = (tv_g400 * ti_g400 - 1) / (tv_g400 + ti_g400 + 2)
let tv_g100 = -ac1.returned_g100 / (ac1.returned_g100 + 1)
let ti_g100 = -(1 + through_g100) / through_g100
let loop_g100 = (tv_g100 * ti_g100 - 1) / (tv_g100 + ti_g100 + 2)
let tv_cm = -ac1.returned_cm / (ac1.returned_cm + 1)
let ti_cm = -(1 + through_cm) / through_cm
let loop_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)

* phase margins
* A margin that cannot be read is printed as 0, which fails its row, with one
* line that says why: the operating point at 40 mV or more of differential
* output (DR9), no gain above one at 1 Hz, positive feedback there, a gain that
* never falls to one, a phase outside 0 to -360 degrees at a unity crossing (a
* right-half-plane pole of the broken loop), or a phase under -180 degrees while
* the gain is still above one (conditional stability). The worst of several
* crossings is taken.
foreach name g400 g100 cm
  let magnitude = mag(loop_{$name})
  let phase = cph(loop_{$name}) * 180 / pi
  let above = magnitude gt 1
  let points = length(magnitude)

  * unity crossings, rising or falling
  let crossings = 0
  let index = 0
  while index < points - 1
    if abs(above[index] - above[index + 1]) > 0.5
      let crossings = crossings + 1
    end
    let index = index + 1
  end

  * least phase while the gain is above one
  let lowest_phase = 0
  let lowest_hz = 0
  if vecmax(magnitude) > 1
    let phase_above = phase + (1 - above) * 1e6
    meas ac lowest_{$name} min phase_above
    meas ac lowest_at_{$name} min_at phase_above
    let lowest_phase = lowest_{$name}
    let lowest_hz = lowest_at_{$name}
    echo "least_phase_{$name}_deg = $&lowest_phase"
  end

  * worst crossing
  let worst = 1000
  let worst_hz = 0
  let outside = 0
  let outside_deg = 0
  let outside_hz = 0
  let k = 1
  while k <= crossings
    meas ac crossing_{$name}_hz when magnitude=1 cross=$&k
    meas ac crossing_{$name}_deg find phase when magnitude=1 cross=$&k
    let at_deg = crossing_{$name}_deg
    let at_hz = crossing_{$name}_hz
    if at_deg > 0 or at_deg < -360
      let outside = 1
      let outside_deg = at_deg
      let outside_hz = at_hz
    end
    if 180 + at_deg < worst
      let worst = 180 + at_deg
      let worst_hz = at_hz
    end
    let k = k + 1
  end

  let operating_mv = abs(op1.op_vd_{$name}_mv)
  let first_db = 20 * log10(magnitude[0])
  let first_deg = phase[0]
  let margin = 0
  if operating_mv >= 40
    echo "stability: pm_{$name}_deg is 0 because the operating point's differential output is $&operating_mv mV, 40 mV or more"
  else
    if magnitude[0] <= 1
      echo "stability: pm_{$name}_deg is 0 because the loop gain is $&first_db dB at 1 Hz, not above one"
    else
      if abs(phase[0]) > 90
        echo "stability: pm_{$name}_deg is 0 because the phase is $&first_deg degrees at 1 Hz, positive feedback"
      else
        if crossings < 1
          echo "stability: pm_{$name}_deg is 0 because the loop gain never falls to one up to 10 GHz"
        else
          if outside > 0.5
            echo "stability: pm_{$name}_deg is 0 because the phase is $&outside_deg degrees at the crossing near $&outside_hz Hz, outside 0 to -360 (a right-half-plane pole of the broken loop)"
          else
            if lowest_phase < -180
              echo "stability: pm_{$name}_deg is 0 because the phase reaches $&lowest_phase degrees at $&lowest_hz Hz with the loop gain above one (conditionally stable)"
            else
              let margin = worst
              echo "crossover_{$name}_hz = $&worst_hz"
            end
          end
        end
      end
    end
  end
  echo "pm_{$name}_deg = $&margin"
end
.endc

.end
