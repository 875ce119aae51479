`timescale 1ns / 1ps

module model_records;

    localparam real PERIOD = 15.625;
    localparam real SPIN_NS = 32 * PERIOD;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       range = 1'b0;
    logic [3:0] bias;
    logic [3:0] sense;
    logic [1:0] fb400;
    logic [1:0] fb100;
    logic       shorted;
    logic       chop_out;
    logic       range_s;
    real        field_mt = 0.0;
    real        outp;
    real        outn;

    sequencer dut (.*);

    hall_fe_model model (
        .bias(bias), .sense(sense), .fb400(fb400), .fb100(fb100),
        .shorted(shorted), .chop_out(chop_out), .range_s(range_s),
        .field_mt(field_mt), .outp(outp), .outn(outn)
    );

    always #(PERIOD / 2) clk = !clk;

    `include "loop_time.svh"

    int    file;
    string record;
    string path;
    real   full_scale [2] = '{25.0, 100.0};

    // waveform rows, every quarter nanosecond while dumping
    bit dumping = 1'b0;

    always begin
        #0.25;
        if (dumping)
            $fdisplay(file, "%.2f %.4f %0d %0d %0d %.7f", $realtime, field_mt, range, range_s, chop_out,
                      outp - outn);
    end

    task automatic hold_us(real microseconds);
        #(microseconds * 1000.0);
    endtask

    // Averages over whole spinning periods from the edge that starts phase 0,
    // so every phase and both chopping halves weigh the same.
    task automatic spin_average(int periods, output real mean);
        real sum;
        int count;
        do begin
            @(posedge clk);
            #0.001;
        end while (!(shorted === 1'b1 && bias === 4'b1000 && chop_out === 1'b0));
        sum = 0.0;
        count = 0;
        repeat (periods * 32 * 64) begin
            #(PERIOD / 64);
            sum += outp - outn;
            count++;
        end
        mean = sum / count;
    endtask

    function automatic real tau_us(bit wide);
        return loop_tau_ns(wide) / 1000.0;
    endfunction

    // 101 fields over twice full scale, swept upwards, each held for ten
    // loop time constants before two spinning periods are averaged
    task automatic transfer();
        real mean;
        for (int r = 0; r < 2; r++) begin
            range = r;
            field_mt = -2.0 * full_scale[r];
            hold_us(20.0 * tau_us(r));
            for (int i = 0; i <= 100; i++) begin
                field_mt = full_scale[r] * (-2.0 + 4.0 * i / 100.0);
                hold_us(10.0 * tau_us(r));
                spin_average(2, mean);
                $fdisplay(file, "%0d %.4f %.9f", r ? 100 : 400, field_mt, mean);
            end
        end
    endtask

    // range pin toggled at a fixed field, in both directions
    task automatic range_switch();
        field_mt = 10.0;
        range = 1'b0;
        hold_us(20.0 * tau_us(0));
        dumping = 1'b1;
        hold_us(3.0);
        #3.3 range = 1'b1;
        hold_us(20.0 * tau_us(0));
        range = 1'b0;
        hold_us(20.0 * tau_us(0));
        dumping = 1'b0;
    endtask

    // twice full scale, then back to a field inside the range, and the same
    // return from a field that never left the range for comparison
    task automatic recovery();
        for (int r = 0; r < 2; r++) begin
            range = r;
            field_mt = 0.0;
            hold_us(20.0 * tau_us(r));
            dumping = 1'b1;
            field_mt = 2.0 * full_scale[r];
            hold_us(30.0 * tau_us(r));
            field_mt = 0.4 * full_scale[r];
            hold_us(30.0 * tau_us(r));
            field_mt = 0.8 * full_scale[r];
            hold_us(30.0 * tau_us(r));
            field_mt = 0.4 * full_scale[r];
            hold_us(30.0 * tau_us(r));
            dumping = 1'b0;
        end
    endtask

    // field steps of 0.8 full scale in both directions
    real step_fields [4] = '{0.8, -0.8, 0.0, 0.8};

    task automatic steps();
        for (int r = 0; r < 2; r++) begin
            range = r;
            field_mt = 0.0;
            hold_us(20.0 * tau_us(r));
            dumping = 1'b1;
            hold_us(3.0);
            foreach (step_fields[i]) begin
                field_mt = step_fields[i] * full_scale[r];
                hold_us(12.0 * tau_us(r) + 2.0);
            end
            dumping = 1'b0;
        end
    endtask

    // The longest record, the transfer curve, simulates about 2 ms.
    initial begin
        #10.0e6;
        $fatal(1, "no end after 10 ms of simulated time");
    end

    initial begin
        read_loop_parameters();
        if (!$value$plusargs("record=%s", record) || !$value$plusargs("out=%s", path))
            $fatal(1, "+record=NAME and +out=FILE are needed");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, "# loop_tau_us g400 %.6f g100 %.6f", tau_us(0), tau_us(1));

        #40.3 en = 1'b1;
        if (record == "transfer")
            transfer();
        else if (record == "range")
            range_switch();
        else if (record == "recovery")
            recovery();
        else if (record == "steps")
            steps();
        else
            $fatal(1, "no record named %s", record);

        $fdisplay(file, "# end");
        $fclose(file);
        $finish(0);
    end

endmodule
