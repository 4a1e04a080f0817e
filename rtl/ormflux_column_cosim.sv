// The column's four ormflux_digital with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

// The Icarus shim binds the nodes most significant bit first, so the node
// lists read [clk rst_n sample window_select1 window_select0, then for
// channels 3 to 0: pwr_ok range_select pulse] and, for channels 3 to 0,
// [en range busy done count11 ... count0].
module ormflux_column_cosim (
    input  wire [16:0] din,
    output wire [63:0] dout
);

    for (genvar channel = 0; channel < 4; channel++) begin : channels
        ormflux_digital digital (
            .clk           (din[16]),
            .rst_n         (din[15]),
            .pwr_ok        (din[3 * channel + 2]),
            .sample        (din[14]),
            .range_select  (din[3 * channel + 1]),
            .window_select (din[13:12]),
            .pulse         (din[3 * channel]),
            .en            (dout[16 * channel + 15]),
            .range         (dout[16 * channel + 14]),
            .busy          (dout[16 * channel + 13]),
            .done          (dout[16 * channel + 12]),
            .count         (dout[16 * channel + 11 : 16 * channel])
        );
    end

endmodule
