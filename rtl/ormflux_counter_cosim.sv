// ormflux_counter with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

// The Icarus shim binds the nodes of a d_cosim instance to these vectors
// most significant bit first, so the node lists read [clk rst_n start pulse]
// and [done count11 ... count0], in the order of the concatenations below.
module ormflux_counter_cosim (
    input  wire [3:0]  din,
    output wire [12:0] dout
);

    ormflux_counter #(.WINDOW(512)) counter (
        .clk   (din[3]),
        .rst_n (din[2]),
        .start (din[1]),
        .pulse (din[0]),
        .count (dout[11:0]),
        .done  (dout[12])
    );

endmodule
