// Control logic of the channel: sample sequencer, window counter and the
// counter's clock gate.
//
// sample, range_select and window_select come from the host's logic on clk.
// window_select must hold while busy. pulse is asynchronous. rst_n from the
// host and pwr_ok from the supply switch both reset the logic, so a power-up
// always starts from reset.

module ormflux_digital (
    input  logic        clk,            // 2 MHz window clock
    input  logic        rst_n,          // asynchronous reset, released synchronously
    input  logic        pwr_ok,         // supply good; low resets like rst_n
    input  logic        sample,         // a rising edge starts one sample
    input  logic        range_select,   // range for the next sample
    input  logic [1:0]  window_select,  // 256, 512, 1024 or 2048 CLK cycles
    input  logic        pulse,          // PULSE from the channel, asynchronous
    output logic        en,             // to the channel
    output logic        range,          // to the channel
    output logic [11:0] count,          // pulses counted in the last window
    output logic        done,           // count is valid; held until the next sample
    output logic        busy            // a sample is under way
);

    // Reset release
    //
    // rst_n and pwr_ok are ANDed ahead of the synchronizer, so either one
    // asserts the reset at once and the later release is taken on clk. The
    // gate can glitch only while one input rises as the other falls, and
    // that ends in reset anyway.
    wire        reset_in_n;
    logic [1:0] reset_sync;
    logic       reset_n;

    assign reset_in_n = rst_n & pwr_ok;

    always_ff @(posedge clk or negedge reset_in_n) begin
        if (!reset_in_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sequencer
    logic gate;
    logic start;
    logic enable;
    logic stop;

    ormflux_control control (
        .clk,
        .rst_n (reset_n),
        .sample,
        .range_select,
        .window_select,
        .en,
        .range,
        .busy,
        .gate,
        .start,
        .enable,
        .stop
    );

    // Counter clock
    logic counter_clk;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (counter_clk),
        .CLK  (clk),
        .GATE (gate)
    );

    // Counter
    ormflux_counter counter (
        .clk   (counter_clk),
        .rst_n (reset_n),
        .start,
        .enable,
        .stop,
        .pulse,
        .count,
        .done
    );

endmodule
