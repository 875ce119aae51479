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
    logic [1:0] range_sync;
    logic       range_load;
    logic       range_next;
    logic       running;
    logic       start;
    logic       stopped;
    logic       parked;
    logic       active;
    logic [1:0] select;
    logic       fb400_even;
    logic       fb400_odd;
    logic       fb100_even;
    logic       fb100_odd;

    // decode of the next count
    assign k_next = k + 5'd1;
    assign active = k_next[2:0] != 3'd0;
    assign select = active ? (2'b01 << k_next[3]) : 2'b00;

    // The count starts once bias has held phase 0 for a whole clock.
    assign start = running || parked;

    // range synchroniser
    assign range_load = !en || !start || k_next == 5'd0;
    assign range_next = range_load ? range_sync[1] : range_s;

    always_ff @(posedge clk) begin
        range_sync <= {range_sync[0], range};
        range_s <= range_next;
    end

    // counter and rising-edge outputs
    // en low opens the sense gates and closes the shorts at once, and the
    // count waits at zero until bias has returned to phase 0.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            running <= 1'b0;
            k <= 5'd0;
            sense <= 4'b0000;
            shorted <= 1'b1;
            chop_out <= 1'b0;
            fb400_odd <= 1'b0;
            fb100_odd <= 1'b0;
        end else if (start) begin
            running <= 1'b1;
            k <= k_next;
            sense <= active ? (4'b0001 << k_next[4:3]) : 4'b0000;
            shorted <= !active;
            chop_out <= k_next[3];
            fb400_odd <= select[1] && !range_next;
            fb100_odd <= select[1] && range_next;
        end
    end

    // The phase-0 feedback selects follow range_s while the count is held, so
    // they load on every clock and have no asynchronous clear. The count sits
    // at zero in reset, which makes the same decode close them.
    always_ff @(posedge clk) begin
        fb400_even <= select[0] && !range_next;
        fb100_even <= select[0] && range_next;
    end

    assign fb400 = {fb400_odd, fb400_even};
    assign fb100 = {fb100_odd, fb100_even};

    // bias rotates on the falling edge inside slot 0
    // Once the count stops, bias holds over the first falling edge and returns
    // to phase 0 on the second, a whole clock or more after the sense gates
    // opened, wherever en fell in the clock period.
    always_ff @(negedge clk) begin
        stopped <= !running;
        parked <= bias == 4'b0001;
        if (running)
            bias <= 4'b0001 << k[4:3];
        else if (stopped)
            bias <= 4'b0001;
    end

endmodule
