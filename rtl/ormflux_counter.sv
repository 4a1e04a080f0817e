// Window counter for the channel's reset pulses.
//
// We count rising edges of pulse in a 4-bit Gray-code counter clocked by
// pulse itself, bring that code into the clk domain through two flops per bit
// and add the modulo-16 step seen in each clk cycle to a 12-bit count that
// saturates at 4095. A rising edge of start clears the count and opens a
// window of exactly WINDOW clk cycles, after which done is raised and both
// count and done hold until the next start, whatever pulse does meanwhile.

module ormflux_counter #(
    parameter int WINDOW = 512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pulse,
    output logic [11:0] count,
    output logic        done
);

    // Pulse-domain Gray counter
    //
    // The 4-bit code must not lap between two clk samples, so at most 15
    // pulses may arrive in one clk period, a pulse period of 34 ns or more
    // at 2 MHz. The channel's comparator and reset width hold it to one pulse
    // in 50 ns or slower, which is the design limit of this counter.
    logic [3:0] pulse_gray;

    always_ff @(posedge pulse or negedge rst_n) begin
        if (!rst_n)
            pulse_gray <= '0;
        else
            pulse_gray <= binary_to_gray(gray_to_binary(pulse_gray) + 4'd1);
    end

    // Synchronizer
    logic [3:0] sync_first;
    logic [3:0] sync_second;
    logic [3:0] seen_previous;
    logic [3:0] seen;
    logic [3:0] step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first    <= '0;
            sync_second   <= '0;
            seen_previous <= '0;
        end else begin
            sync_first    <= pulse_gray;
            sync_second   <= sync_first;
            seen_previous <= seen;
        end
    end

    assign seen = gray_to_binary(sync_second);
    assign step = seen - seen_previous;

    // Window and count
    //
    // The synchronizer delivers each pulse two cycles late, so the count is
    // opened two cycles after start is taken and closed two cycles after the
    // window. The count then holds exactly the pulses that arrive between the
    // clk edge that takes start and the edge WINDOW periods later.
    localparam int LATENCY = 2;
    localparam int LAST = WINDOW + LATENCY - 1;
    localparam int CYCLE_BITS = $clog2(LAST + 1);

    logic                  start_previous;
    logic                  counting;
    logic [CYCLE_BITS-1:0] cycle;
    logic [12:0]           sum;

    assign sum = {1'b0, count} + {9'd0, step};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_previous <= 1'b0;
            counting       <= 1'b0;
            cycle          <= '0;
            count          <= '0;
            done           <= 1'b0;
        end else begin
            start_previous <= start;

            if (start && !start_previous) begin
                counting <= 1'b1;
                cycle    <= '0;
                count    <= '0;
                done     <= 1'b0;
            end else if (counting) begin
                cycle <= cycle + 1'b1;
                if (cycle >= CYCLE_BITS'(LATENCY))
                    count <= sum[12] ? 12'hfff : sum[11:0];
                if (cycle == CYCLE_BITS'(LAST)) begin
                    counting <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

    function automatic logic [3:0] binary_to_gray(input logic [3:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] gray_to_binary(input logic [3:0] value);
        logic [3:0] result;
        result[3] = value[3];
        for (int i = 2; i >= 0; i--)
            result[i] = result[i + 1] ^ value[i];
        return result;
    endfunction

endmodule
