`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic       range,
    output logic [3:0] bias,
    output logic [3:0] sense,
    output logic [1:0] fb400,
    output logic [1:0] fb100,
    output logic       shorted,
    output logic       chop_out,
    output logic       range_s
);

    logic [4:0] k;
    logic [4:0] k_next;
    logic       counting;
    logic       leaving;
    logic [1:0] range_sync;
    logic       range_next;
    logic       running;
    logic       stopped;
    logic       parked;
    logic       crossed;
    logic       opened;
    logic [3:0] sense_running;
    logic       shorted_running;
    logic       active;
    logic [1:0] select;
    logic       fb400_even;
    logic       fb400_odd;
    logic       fb100_even;
    logic       fb100_odd;

    // decode of the next count
    // The count also runs in reset once bias is parked in phase 0, so the
    // choppers keep going. Until then it waits one step ahead of slot 0 of
    // phase 0, which the decode sees as that slot.
    assign counting = running || parked;
    assign k_next = counting ? k + 5'd1 : 5'd0;
    assign active = k_next[2:0] != 3'd0;
    assign select = active ? (2'b01 << k_next[3]) : 2'b00;

    // release at the edge that starts slot 0 of phase 0
    assign leaving = en && parked && !running && k_next == 5'd0;

    always_ff @(posedge clk)
        if (counting)
            k <= k_next;
        else
            k <= 5'd31;

    // range synchroniser
    assign range_next = k_next == 5'd0 ? range_sync[1] : range_s;

    always_ff @(posedge clk) begin
        range_sync <= {range_sync[0], range};
        range_s <= range_next;
    end

    // sense gates and shorts of the running sequence
    // en low opens the sense gates and closes the shorts at once.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            running <= 1'b0;
            sense_running <= 4'b0000;
            shorted_running <= 1'b1;
        end else begin
            running <= running || leaving;
            sense_running <= running && active ? (4'b0001 << k_next[4:3]) : 4'b0000;
            shorted_running <= !(running && active);
        end
    end

    // choppers, feedback selects and the reset's sense and shorts
    // In reset the sense gates of phases 0 and 2 close together, which ties
    // both GM1 inputs to pb and pd, the plate's sense common mode in phase 0.
    // The shorts then open outside slot 0 as they do while running, because
    // GM2's short would otherwise divide the feedback to about a fifth, too
    // little to pull a railed output back at ss_cold.
    always_ff @(posedge clk) begin
        chop_out <= k_next[3];
        fb400_even <= select[0] && !range_next;
        fb100_even <= select[0] && range_next;
        fb400_odd <= select[1] && !range_next;
        fb100_odd <= select[1] && range_next;
        crossed <= parked && !running && !leaving;
        opened <= !running && active;
    end

    assign sense = sense_running | {1'b0, crossed, 1'b0, crossed};
    assign shorted = shorted_running && !opened;
    assign fb400 = {fb400_odd, fb400_even};
    assign fb100 = {fb100_odd, fb100_even};

    // bias rotates on the falling edge inside slot 0
    // Once the count stops, bias holds over the first falling edge and returns
    // to phase 0 on the second, a whole clock or more after the sense gates
    // opened, wherever en fell in the clock period. parked rises a falling
    // edge later, so the crossed sense closes 1.5 clocks after bias moved.
    always_ff @(negedge clk) begin
        stopped <= !running;
        parked <= !running && stopped && bias == 4'b0001;
        if (running)
            bias <= 4'b0001 << k[4:3];
        else if (stopped)
            bias <= 4'b0001;
    end

endmodule
