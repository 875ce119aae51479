`timescale 1ns / 1ps

// din = {range, en, clk}
module sequencer_cosim (
    input  logic [2:0]  din,
    output logic [14:0] dout
);

    sequencer core (
        .clk(din[0]),
        .en(din[1]),
        .range(din[2]),
        .bias(dout[3:0]),
        .sense(dout[7:4]),
        .fb400(dout[9:8]),
        .fb100(dout[11:10]),
        .shorted(dout[12]),
        .chop_out(dout[13]),
        .range_s(dout[14])
    );

endmodule
