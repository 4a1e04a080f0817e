// ormflux_counter with one input and one output vector for ngspice d_cosim,
// with a 512-cycle window taken on a rising edge of start

`timescale 1ns / 1ps

// The Icarus shim binds the nodes of a d_cosim instance to these vectors
// most significant bit first, so the node lists read [clk rst_n start pulse]
// and [done count11 ... count0], from the highest bit below to the lowest.
module ormflux_counter_cosim (
    input  wire [3:0]  din,
    output wire [12:0] dout
);

    localparam int WINDOW = 512;
    localparam int LATENCY = 2;

    wire clk   = din[3];
    wire rst_n = din[2];

    // Window strobes
    //
    // The counter's own clock runs here, and these flops stand in for
    // ormflux_control, which would add its wake wait ahead of the window.
    logic        start_previous;
    logic        running;
    logic        enable;
    logic [9:0]  cycle;
    logic        start;
    logic        stop;

    assign start = din[1] && !start_previous;
    assign stop = running && cycle == 10'(WINDOW + LATENCY - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_previous <= 1'b0;
            running        <= 1'b0;
            enable         <= 1'b0;
            cycle          <= '0;
        end else begin
            start_previous <= din[1];
            if (start) begin
                running <= 1'b1;
                enable  <= 1'b1;
                cycle   <= '0;
            end else if (running) begin
                cycle <= cycle + 1'b1;
                if (stop)
                    running <= 1'b0;
            end else begin
                enable <= 1'b0;
            end
        end
    end

    ormflux_counter counter (
        .clk,
        .rst_n,
        .start,
        .enable,
        .stop,
        .pulse (din[0]),
        .count (dout[11:0]),
        .done  (dout[12])
    );

endmodule
