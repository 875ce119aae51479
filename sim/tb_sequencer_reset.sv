`timescale 1ns / 1ps

module tb_sequencer_reset;

    localparam real PERIOD = 15.625;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       range = 1'b1;
    logic [3:0] bias;
    logic [3:0] sense;
    logic [1:0] fb400;
    logic [1:0] fb100;
    logic       shorted;
    logic       chop_out;
    logic       range_s;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = !clk;

    int unknowns = 0;
    int samples = 0;

    task automatic sample();
        logic [14:0] outputs = {range_s, chop_out, shorted, fb100, fb400, sense, bias};
        samples++;
        for (int i = 0; i < 15; i++)
            if ($isunknown(outputs[i]))
                unknowns++;
    endtask

    initial begin

        // en held low from time zero
        repeat (4) @(posedge clk);
        repeat (8) begin
            #(PERIOD / 4) sample();
            @(posedge clk);
        end

        // first cycle after release
        @(negedge clk) en = 1'b1;
        repeat (2 * 34) begin
            @(clk);
            #(PERIOD / 4) sample();
        end

        if (samples < 8 + 2 * 34)
            unknowns++;
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
