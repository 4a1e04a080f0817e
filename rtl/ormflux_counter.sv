// Window counter for the channel's reset pulses.
//
// A 4-bit Gray counter clocked by pulse is held at zero while enable is low,
// and counts from the clk edge that raises enable. Its code crosses into the
// clk domain through two flops per bit. Every clk cycle the synchronized code
// replaces the low four bits of a 12-bit count, whose upper bits step when
// the code wraps, and the count saturates at 4095. The control raises enable
// on the edge that takes start, which clears count and done, and sends stop
// two cycles after the window's last edge. Count and done then hold until the
// next start.

module ormflux_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        enable,
    input  logic        stop,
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
    //
    // Enable comes straight from a clk-domain flop that reset clears. Its
    // fall is harmless, because the count has stopped by then. Only bit 0
    // has a next value apart from its reset value, so a pulse that meets the
    // release can upset that one flop alone, and the code then counts the
    // pulse or it does not.
    logic [3:0] pulse_gray;

    always_ff @(posedge pulse or negedge enable) begin
        if (!enable)
            pulse_gray <= '0;
        else
            pulse_gray <= binary_to_gray(gray_to_binary(pulse_gray) + 4'd1);
    end

    // Synchronizer
    logic [3:0] sync_first;
    logic [3:0] sync_second;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
        end else begin
            sync_first  <= pulse_gray;
            sync_second <= sync_first;
        end
    end

    // Count
    //
    // Code and count both start from zero, so below saturation the count's
    // low four bits are the code it has taken so far, and no flops are spent
    // on the previous code. A code below those bits has wrapped, which steps
    // the upper bits. We write it this way rather than as count plus the
    // step, because the adder costs gates that leak in sleep. A wrap from
    // 4080 or more saturates, and 4095 then holds.
    logic [3:0] code;
    logic       wrap;

    assign code = gray_to_binary(sync_second);
    assign wrap = code < count[3:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            done  <= 1'b0;
        end else if (start) begin
            count <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            count <= wrap && &count[11:4] ? 12'hfff : {count[11:4] + 8'(wrap), code};
            if (stop)
                done <= 1'b1;
        end
    end

    function automatic logic [3:0] binary_to_gray(input logic [3:0] value);
        binary_to_gray = value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] gray_to_binary(input logic [3:0] value);
        gray_to_binary[3] = value[3];
        for (int i = 2; i >= 0; i--)
            gray_to_binary[i] = gray_to_binary[i + 1] ^ value[i];
    endfunction

endmodule
