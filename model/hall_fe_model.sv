`timescale 1ns / 1ps

module hall_fe_model (
    input  logic [3:0] bias,
    input  logic [3:0] sense,
    input  logic [1:0] fb400,
    input  logic [1:0] fb100,
    input  logic       shorted,
    input  logic       chop_out,
    input  logic       range_s,
    input  real        field_mt,
    output real        outp,
    output real        outn
);

    localparam real STEP_NS = 0.25;
    localparam real PI = 3.14159265358979;

    string params_file;

    // plate
    real arm [0:3];
    real hall_s;
    real plate_current;

    // first stage and loop
    real tau_sense;
    real tau_g400;
    real tau_g100;
    real gm1;
    real gm2;
    real string_g400;
    real string_g100;
    real open_gain;
    real gbw;
    real output_pole;
    real core_offset;
    real residual_offset;
    real vcm;
    real vdd;

    // states, all differential
    real vs;
    real vf;
    real integrator;
    real vd;
    real last_ns;

    // inputs as they were since the last update
    logic [3:0] bias_held;
    logic [3:0] sense_held;
    logic [1:0] fb400_held;
    logic [1:0] fb100_held;
    logic       shorted_held;
    logic       chop_held;
    real        field_held;

    `include "parameter_file.svh"

    function automatic real param(input string key);
        return parameter_from_file(params_file, key);
    endfunction

    function automatic integer phase_of(input logic [3:0] onehot);
        case (onehot)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    // Plate as a ring of four arms (arm[i] from terminal i to i+1, a b c d),
    // biased from terminal x to x+2, sensed between p and n.
    function automatic real plate_voltage(input integer x, input integer p, input integer n);
        real up, down, current_up, current_down, terminal [0:3], hall;
        up = arm[x] + arm[(x + 1) % 4];
        down = arm[(x + 3) % 4] + arm[(x + 2) % 4];
        current_up = plate_current * down / (up + down);
        current_down = plate_current * up / (up + down);
        terminal[x] = 0.0;
        terminal[(x + 1) % 4] = -current_up * arm[x];
        terminal[(x + 3) % 4] = -current_down * arm[(x + 3) % 4];
        terminal[(x + 2) % 4] = -current_up * up;

        // hall emf, S B I, positive where p follows the bias terminal in ring order
        hall = hall_s * field_held * 1e-3 * plate_current;
        if (p == (x + 1) % 4 && n == (x + 3) % 4)
            return terminal[p] - terminal[n] + hall;
        if (p == (x + 3) % 4 && n == (x + 1) % 4)
            return terminal[p] - terminal[n] - hall;
        return terminal[p] - terminal[n];
    endfunction

    // sense gates of two opposite phases at once, as in reset
    function automatic bit crossed();
        return sense_held == 4'b0101 || sense_held == 4'b1010;
    endfunction

    // GM1 input: the sense pair of the phase
    // The crossed sense joins both inputs to the same two terminals.
    function automatic real sense_target();
        integer hb, hs;
        if (crossed())
            return 0.0;
        hb = phase_of(bias_held);
        hs = phase_of(sense_held);
        if (hb < 0 || hs < 0)
            return vs;
        if (hs % 2 == 0)
            return plate_voltage(hb, (hs + 1) % 4, (hs + 3) % 4);
        return plate_voltage(hb, (hs + 3) % 4, (hs + 1) % 4);
    endfunction

    // GM2 input: string taps through the feedback chopper
    function automatic real feedback_target();
        real sum;
        integer selected;
        sum = 0.0;
        selected = 0;
        if (fb400_held[0]) begin sum = sum + vd / string_g400; selected = selected + 1; end
        if (fb400_held[1]) begin sum = sum - vd / string_g400; selected = selected + 1; end
        if (fb100_held[0]) begin sum = sum + vd / string_g100; selected = selected + 1; end
        if (fb100_held[1]) begin sum = sum - vd / string_g100; selected = selected + 1; end
        if (selected == 0)
            return vf;
        return sum / selected;
    endfunction

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // exact update of every state over the time since the last call, inputs held
    task automatic advance();
        real dt;
        dt = ($realtime - last_ns) * 1e-9;
        last_ns = $realtime;
        if (dt > 0.0)
            update(dt);
        bias_held = bias;
        sense_held = sense;
        fb400_held = fb400;
        fb100_held = fb100;
        shorted_held = shorted;
        chop_held = chop_out;
        field_held = field_mt;
    endtask

    task automatic update(input real dt);
        real target, drive, settled, sign;

        // The slot-0 shorts are switches right at the pair's gates, far faster
        // than the plate or the string behind the sense and feedback switches,
        // so both inputs drop to zero at once and recover with their own lag.
        if (shorted_held) begin
            vs = 0.0;
            vf = 0.0;
        end else begin
            target = sense_target();
            vs = target + (vs - target) * $exp(-dt / tau_sense);
            target = feedback_target();
            vf = target + (vf - target) * $exp(-dt / (fb100_held != 2'b00 ? tau_g100 : tau_g400));
        end

        // current-domain chopper and folded-cascode integrator
        // The residual offset is measured on the running sequence, so it is
        // left out in reset, where the sense gates do not switch.
        sign = chop_held ? -1.0 : 1.0;
        drive = sign * (vs + core_offset - gm2 / gm1 * vf);
        if (!crossed())
            drive = drive + residual_offset;
        settled = open_gain * drive;
        integrator = settled + (integrator - settled) * $exp(-dt * 2.0 * PI * gbw / open_gain);
        integrator = clip(integrator, -2.0 * vdd, 2.0 * vdd);

        // output pole and the supply
        vd = integrator + (vd - integrator) * $exp(-dt * 2.0 * PI * output_pole);
        vd = clip(vd, -2.0 * vcm, 2.0 * (vdd - vcm));
        outp = clip(vcm + vd / 2.0, 0.0, vdd);
        outn = clip(vcm - vd / 2.0, 0.0, vdd);
    endtask

    initial begin
        if (!$value$plusargs("model_params=%s", params_file))
            $fatal(1, "hall_fe_model: +model_params=FILE is missing");
        arm[0] = param("plate_r_ab_ohm");
        arm[1] = param("plate_r_bc_ohm");
        arm[2] = param("plate_r_cd_ohm");
        arm[3] = param("plate_r_da_ohm");
        hall_s = param("plate_s_v_per_at");
        plate_current = param("plate_current_a");
        tau_sense = param("sense_tau_s");
        tau_g400 = param("feedback_g400_tau_s");
        tau_g100 = param("feedback_g100_tau_s");
        gm1 = param("gm1_s");
        gm2 = param("gm2_s");
        string_g400 = param("string_g400");
        string_g100 = param("string_g100");
        open_gain = param("open_gain");
        gbw = param("gbw_hz");
        output_pole = param("output_pole_hz");
        core_offset = param("core_offset_v");
        residual_offset = param("residual_offset_v");
        vcm = param("vcm_v");
        vdd = param("vdd_v");
        if (tau_sense <= 0.0 || tau_g400 <= 0.0 || tau_g100 <= 0.0 || gm1 <= 0.0 || gm2 <= 0.0 || open_gain <= 0.0
            || gbw <= 0.0 || output_pole <= 0.0 || string_g400 <= 0.0 || string_g100 <= 0.0)
            $fatal(1, "hall_fe_model: %s holds a time constant, gain or frequency that is not positive", params_file);

        vs = 0.0;
        vf = 0.0;
        integrator = 0.0;
        vd = 0.0;
        last_ns = $realtime;
        outp = vcm;
        outn = vcm;
    end

    // The states move on a fixed step and also at every input change, so each
    // switching window has its exact length.
    always #(STEP_NS) advance();

    always @(bias, sense, fb400, fb100, shorted, chop_out, field_mt) advance();

endmodule
