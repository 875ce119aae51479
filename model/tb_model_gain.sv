`timescale 1ns / 1ps

module tb_model_gain;

    logic       clk;
    logic       en;
    logic       range;
    logic [3:0] bias;
    logic [3:0] sense;
    logic [1:0] fb400;
    logic [1:0] fb100;
    logic       shorted;
    logic       chop_out;
    logic       range_s;
    real        field_mt;
    real        outp;
    real        outn;

    real settle_us;
    real average_us;
    real vd_sum;
    real vs_sum;
    real open_ns;
    real sign;
    real last_ns;
    real vd_last;
    real vs_last;
    real start_ns;
    logic counting;

    sequencer sequencer (
        .clk(clk), .en(en), .range(range), .bias(bias), .sense(sense), .fb400(fb400), .fb100(fb100),
        .shorted(shorted), .chop_out(chop_out), .range_s(range_s)
    );

    hall_fe_model dut (
        .bias(bias), .sense(sense), .fb400(fb400), .fb100(fb100), .shorted(shorted),
        .chop_out(chop_out), .range_s(range_s), .field_mt(field_mt), .outp(outp), .outn(outn)
    );

    // 64 MHz clock
    initial clk = 1'b0;
    always #7.8125 clk = ~clk;

    // Output mean and demodulated GM1 input, as the transistor bench takes
    // them: vs counts only while the slot-0 short is off.
    task automatic accumulate();
        real dt;
        dt = $realtime - last_ns;
        last_ns = $realtime;
        if (counting && dt > 0.0) begin
            vd_sum = vd_sum + vd_last * dt;
            if (!shorted) begin
                vs_sum = vs_sum + sign * vs_last * dt;
                open_ns = open_ns + dt;
            end
        end
        vd_last = outp - outn;
        vs_last = dut.vs;
        sign = chop_out ? -1.0 : 1.0;
    endtask

    always #0.125 accumulate();
    always @(shorted, chop_out) accumulate();

    initial begin
        if (!$value$plusargs("field_mt=%f", field_mt))
            $fatal(1, "tb_model_gain: +field_mt=VALUE is missing");
        if (!$value$plusargs("range=%b", range))
            $fatal(1, "tb_model_gain: +range=0|1 is missing");
        if (!$value$plusargs("settle_us=%f", settle_us))
            $fatal(1, "tb_model_gain: +settle_us=VALUE is missing");
        if (!$value$plusargs("average_us=%f", average_us))
            $fatal(1, "tb_model_gain: +average_us=VALUE is missing");
        counting = 1'b0;
        vd_sum = 0.0;
        vs_sum = 0.0;
        open_ns = 0.0;
        last_ns = 0.0;
        vd_last = 0.0;
        vs_last = 0.0;
        sign = 1.0;
        en = 1'b0;

        // The window opens and closes where chop_out falls, which starts phase
        // 0 or phase 2, so it holds whole chopping periods.
        #100 en = 1'b1;
        #(settle_us * 1000.0);
        @(negedge chop_out);
        accumulate();
        start_ns = last_ns;
        counting = 1'b1;
        #(average_us * 1000.0);
        @(negedge chop_out);
        accumulate();
        counting = 1'b0;
        $display("vd_mean = %.9e", vd_sum / (last_ns - start_ns));
        $display("vs_mean = %.9e", vs_sum / open_ns);
        $display("window_ns = %.3f", last_ns - start_ns);
        $finish;
    end

endmodule
