// Sequencer of one duty-cycled sample.
//
// RANGE follows range_select between samples and holds from the clk edge
// that takes a rising edge of sample, and EN rises one cycle later. One
// cycle counter times the wake and then the window, which opens with a
// one-cycle start and releases the counter's Gray counter. Two cycles after
// the window's last edge, stop raises the counter's done and EN falls. The
// counter's clock gate is open from the cycle before start to the cycle
// after done. The copy of sample resets high, so a sample line left high
// through a reset or a power cycle starts nothing until it has been low.

module ormflux_control #(
    // READY comes 1 to 1.4 us after EN at slow_cold, and the first period at
    // 50 nA in low range ends 4.34 us after EN there. We open the window at
    // 6 us, which still clears that first period with a clock 25% fast.
    parameter int WAKE_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample,
    input  logic       range_select,
    input  logic [1:0] window_select,
    output logic       en,
    output logic       range,
    output logic       busy,
    output logic       gate,
    output logic       start,
    output logic       enable,
    output logic       stop
);

    // The counter's synchronizer delivers the window's last pulses this many
    // cycles after the window closes
    localparam int LATENCY = 2;
    localparam int LONGEST = 2048;
    localparam int CYCLE_BITS = $clog2(LONGEST + LATENCY);

    logic                  sample_previous;
    logic [CYCLE_BITS-1:0] cycle;
    logic [CYCLE_BITS-1:0] last;

    assign last = CYCLE_BITS'((256 << window_select) + LATENCY - 1);

    // Strobes
    //
    // Stop compares with >= so that a window_select changed during a window
    // ends the sample at once and never leaves EN high.
    assign start = busy && !enable && cycle == CYCLE_BITS'(WAKE_CYCLES);
    assign stop  = busy && enable && cycle >= last;
    assign gate  = enable || (busy && cycle >= CYCLE_BITS'(WAKE_CYCLES - 1));

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_previous <= 1'b1;
            busy            <= 1'b0;
            en              <= 1'b0;
            range           <= 1'b0;
            enable          <= 1'b0;
            cycle           <= '0;
        end else begin
            sample_previous <= sample;

            if (!busy) begin
                range <= range_select;
                enable <= 1'b0;
                if (sample && !sample_previous) begin
                    busy  <= 1'b1;
                    cycle <= '0;
                end
            end else if (!enable) begin
                en    <= 1'b1;
                cycle <= cycle + 1'b1;
                if (start) begin
                    enable <= 1'b1;
                    cycle  <= '0;
                end
            end else begin
                cycle <= cycle + 1'b1;
                if (stop) begin
                    busy <= 1'b0;
                    en   <= 1'b0;
                end
            end
        end
    end

endmodule
