`timescale 1ns / 1ps

module tb_sequencer;

    localparam real PERIOD = 15.625;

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

    sequencer dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // reference model
    int         count = 0;
    bit         running = 1'b0;
    bit         stopped = 1'b0;
    bit         parked = 1'b0;
    bit         crossed = 1'b0;
    // bias is unknown until the second falling edge, so parked starts a
    // falling edge after that
    logic [3:0] expected_bias = 4'b0000;
    logic [3:0] expected_sense = 4'b0000;
    logic [1:0] expected_fb400 = 2'b00;
    logic [1:0] expected_fb100 = 2'b00;
    logic       expected_shorted = 1'b1;
    logic       expected_chop = 1'b0;
    logic       expected_range = 1'b0;
    logic       range_first = 1'b0;
    logic       range_second = 1'b0;

    // choppers, feedback selects and shorts follow the count in reset as well
    task automatic decode_rising();
        int phase = count / 8;
        int slot = count % 8;
        logic [1:0] select = (slot != 0) ? 2'(1 << (phase % 2)) : 2'b00;

        if (count == 0)
            expected_range = range_second;
        expected_chop = (phase % 2) == 1;
        expected_fb400 = expected_range ? 2'b00 : select;
        expected_fb100 = expected_range ? select : 2'b00;
        if (running) begin
            expected_sense = (slot != 0) ? 4'(1 << phase) : 4'b0000;
            expected_shorted = (slot == 0);
        end else begin
            expected_sense = crossed ? 4'b0101 : 4'b0000;
            expected_shorted = !crossed || slot == 0;
        end
    endtask

    // In reset the count waits one step ahead of phase 0 until bias has held
    // phase 0 over a whole falling-edge interval, and then runs with the
    // crossed sense closed. It leaves reset where the count returns to 0
    // with en high. Until the crossed sense closes, the shorts stay closed.
    always @(posedge clk) begin
        if (running) begin
            count = (count + 1) % 32;
        end else if (parked) begin
            count = (count + 1) % 32;
            if (en && count == 0)
                running = 1'b1;
            crossed = !running;
        end else begin
            count = 0;
            crossed = 1'b0;
        end
        decode_rising();
        if (!running && !parked)
            count = 31;
        range_second = range_first;
        range_first = range;
    end

    always @(negedge clk) begin
        parked = !running && stopped && expected_bias == 4'b0001;
        if (running)
            expected_bias = 4'(1 << (count / 8));
        else if (stopped)
            expected_bias = 4'b0001;
        stopped = !running;
    end

    // en opens the running sense gates and closes the shorts at once, and
    // bias, the choppers and the reset's own sense and shorts stay as they were
    always @(negedge en) begin
        running = 1'b0;
        if (!crossed) begin
            expected_sense = 4'b0000;
            expected_shorted = 1'b1;
        end
    end

    // comparison
    int failures = 0;
    int checks = 0;
    bit verbose;

    // range_s and the phase-0 feedback selects start unknown until the
    // synchroniser has filled, which the reset test covers
    task automatic compare(string where);
        logic [14:0] actual = {range_s, chop_out, shorted, fb100, fb400, sense, bias};
        logic [14:0] expected = {expected_range, expected_chop, expected_shorted,
                                 expected_fb100, expected_fb400, expected_sense, expected_bias};
        if ($realtime < 4 * PERIOD)
            return;
        checks++;
        if (actual !== expected) begin
            failures++;
            if (verbose)
                $display("%t %s: got %b, expected %b", $realtime, where, actual, expected);
        end
    endtask

    always @(posedge clk) #(PERIOD / 4) compare("high");
    always @(negedge clk) #(PERIOD / 4) compare("low");
    always @(negedge en) #0.1 compare("reset");

    // Every output must change at a clock or en edge, never in between.
    realtime last_edge = 0.0;
    always @(clk or en) last_edge = $realtime;
    always @(bias or sense or fb400 or fb100 or shorted or chop_out or range_s)
        if ($realtime > 0.0 && $realtime != last_edge) begin
            failures++;
            if (verbose)
                $display("%t output changed away from an edge", $realtime);
        end

    // stimulus
    int range_changes = 0;
    always @(range_s) range_changes++;

    initial begin
        verbose = $test$plusargs("verbose");

        #100.3 en = 1'b1;
        #333.1 range = 1'b1;
        #250.0 range = 1'b0;
        #8.0 range = 1'b1;
        #420.0 range = 1'b0;

        // en drop mid-phase, range moving while in reset
        #301.7 en = 1'b0;
        #40.0 range = 1'b1;
        #60.0 range = 1'b0;
        #45.2 en = 1'b1;
        #510.0 range = 1'b1;
        #2000.0;

        // drop shorter than a clock, then a reset of two spinning periods
        // with en rising mid-count
        #3.3 en = 1'b0;
        #5.0 en = 1'b1;
        #1200.0 en = 1'b0;
        #1013.9 en = 1'b1;
        #2000.0;

        if (checks < 3 * 2 * 32 || range_changes < 4)
            failures++;
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
