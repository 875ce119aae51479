Real-number model
=================

``model/hall_fe_model.sv`` is a real-number SystemVerilog model of ``hall_fe``
for Icarus (``iverilog -g2012``). It takes the outputs of the sequencer
(``rtl/sequencer.sv``) and a field in mT, and gives the two outputs in volts.
Every state is differential and moves by its exact first-order update over a
fixed step of 0.25 ns and at every change of an input, so each switching
window has its exact length.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Type
     - Function
   * - bias[3:0], sense[3:0]
     - logic, input
     - spinning phase of the plate's bias and sense switches, one-hot
   * - fb400[1:0], fb100[1:0]
     - logic, input
     - feedback chopper: bit 0 straight, bit 1 crossed, on the gain-400 or gain-100 taps
   * - shorted
     - logic, input
     - slot-0 short of both GM inputs
   * - chop_out
     - logic, input
     - current chopper of the folded cascode
   * - range_s
     - logic, input
     - not used, since the range acts through fb400 and fb100
   * - field_mt
     - real, input
     - field at the plate, mT
   * - outp, outn
     - real, output
     - outputs, V

The parameter file is named by ``+model_params=FILE``. It holds one
``name = value`` line for each parameter below, and lines that begin with
``#`` are comments. A missing file, a missing name or a name given twice stops
the simulation with ``$fatal``.

Equations
---------

Plate. The plate is a ring of four arms from terminal a to d. In phase h the
bias current I enters terminal h and leaves terminal h+2, and the sense pair
follows the phase table of the sequencer. The sense voltage is the bridge
voltage of the arms plus the Hall voltage S B I, whose sign is positive where
the positive sense terminal follows the bias terminal in ring order. The arm
imbalance gives the same offset in every phase while the Hall voltage changes
sign with the phase, so the chopper leaves the offset as ripple.

Inputs. GM1's input vs and GM2's input vf are zero while ``shorted`` is high,
because the shorting switches sit at the gates. Otherwise vs moves toward the
sense voltage with the lag of the sense path, and vf toward the selected taps
(vd / string_g400 or vd / string_g100, with the sign of the feedback chopper)
with the lag of the feedback path in that range.

Reset. With en low the sequencer closes the sense gates of phases 0 and 2
together (``sense`` 4'b0101) with bias in phase 0, and keeps the choppers, the
feedback selects and the slot-0 shorts running on its count. Both of GM1's
gates then reach the same two plate terminals, so vs moves toward zero, and the
loop stays closed with its full gain. The chopped core offset leaves as ripple
and the output settles to the balanced state (vd = 0 on average) with the
loop's own time constant. residual_offset_v is measured on the running
sequence and is left out while the crossed sense gates are closed.

First stage. The current chopper multiplies the summed transconductor
currents by +1 (chop_out low) or -1. Referred to GM1's input, the integrator
is driven by

    u = m (vs + core_offset_v - (gm2_s / gm1_s) vf) + residual_offset_v

and follows dv/dt = 2 pi gbw_hz (u - v / open_gain), so that its DC gain is
open_gain and its unity-gain frequency gbw_hz. The chopped core offset leaves
as a triangle of slope 2 pi gbw_hz core_offset_v.

Output. The differential output vd follows v through one pole at
output_pole_hz and is clipped so that each output stays between 0 and
vdd_v, around the common mode vcm_v.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 40 10 28

   * - Name
     - Meaning
     - Unit
     - Set by
   * - plate_r_ab_ohm, plate_r_bc_ohm, plate_r_cd_ohm, plate_r_da_ohm
     - arms of the plate
     - ohm
     - read from the plate's bench model
   * - plate_s_v_per_at
     - Hall sensitivity S
     - V/(A T)
     - read from the plate's bench model
   * - plate_current_a
     - plate bias current
     - A
     - closed loop, static phase 0, operating point
   * - sense_tau_s
     - lag from the plate's Hall voltage to GM1's input
     - s
     - closed loop, static phase 0, .ac at 1 MHz
   * - feedback_g400_tau_s, feedback_g100_tau_s
     - lag from the string's outputs to GM2's input, less the lag of the string alone
     - s
     - closed loop, static phase 0, and rstring alone, .ac at 1 MHz
   * - gm1_s, gm2_s
     - transconductance of GM1 and GM2
     - S
     - gm_core alone, .ac at 1 Hz
   * - string_g400, string_g100
     - outputs over taps
     - V/V
     - rstring alone, .ac at 1 Hz
   * - open_gain
     - DC gain from GM1's input to the output
     - V/V
     - gain-400 loop broken at GM2's inputs, times string_g400 gm1_s / gm2_s
   * - gbw_hz
     - open_gain times the loop's -3 dB frequency
     - Hz
     - gain-400 loop broken at GM2's inputs
   * - output_pole_hz
     - second pole that gives the gain-100 loop its phase margin
     - Hz
     - gain-100 loop broken at GM2's inputs
   * - core_offset_v
     - chopped offset of the core at GM1's input
     - V
     - closed loop, static phase 0, at both fields
   * - residual_offset_v
     - offset left at DC, at GM1's input
     - V
     - transistor runs at gain 400, mean of both fields over the gain
   * - vcm_v
     - output common mode
     - V
     - closed loop, static phase 0
   * - vdd_v
     - supply
     - V
     - the corner

Model bench
-----------

The bench ``model`` of ``signoff/hall_fe.toml`` runs ``tools/model_bench.py``
at each corner. One ngspice run (``bench/model_blocks.spice``) holds gm_core
alone, rstring alone, the core with its loop broken at GM2's inputs in both
ranges, and the closed core in static phase 0 at the four fields of the
transistor runs (+/-12.5 mT at gain 400, +/-50 mT at gain 100). Each static
field carries the field that cancels the plate offset in phase 0, so that the
static output sits where the chopped output will settle. Its operating point
also gives the initial state of the transistor runs.

The transistor gain comes from four runs of ``hall_fe`` with its co-simulated
sequencer (``bench/model_gain.spice``), one for each field and range. Each
starts from the static state, chops from 20 ns and ends at 2.15 us. The output
mean and the demodulated GM1 input are taken over each of the last three
spinning periods, and the swing between the two fields is extrapolated to its
settled value from those three means (Aitken). The gain is that swing over the
swing of the demodulated GM1 input, as in the gain bench. The model then runs
in Icarus with the sequencer at the same fields and ranges, for 12 us of
settling and 2 us of average. The bench prints every parameter,
``transistor_g400``, ``model_g400``, ``g400_err_pct`` (the model's gain over
the transistors', less one, in percent), the same for gain 100, and its own
CPU time (``cpu_s``).

``make model-params`` runs the bench at tt and writes the parameter file to
``tests/cases/model_params_tt.txt``.

Limits of the model
-------------------

The model has no noise, no mismatch and no nonlinearity other than clipping.
The string's own lag and the other poles of the loop are lumped into the
output pole. The residual offset is taken from the transistor runs without
mismatch, so it is the systematic part only.
