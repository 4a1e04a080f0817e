// ormflux_digital with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

// The Icarus shim binds the nodes of a d_cosim instance to these vectors
// most significant bit first, so the node lists read
// [clk rst_n pwr_ok sample range_select window_select1 window_select0 pulse]
// and [en range busy done count11 ... count0], from the highest bit below to
// the lowest.
module ormflux_digital_cosim (
    input  wire [7:0]  din,
    output wire [15:0] dout
);

    ormflux_digital digital (
        .clk           (din[7]),
        .rst_n         (din[6]),
        .pwr_ok        (din[5]),
        .sample        (din[4]),
        .range_select  (din[3]),
        .window_select (din[2:1]),
        .pulse         (din[0]),
        .en            (dout[15]),
        .range         (dout[14]),
        .busy          (dout[13]),
        .done          (dout[12]),
        .count         (dout[11:0])
    );

endmodule
