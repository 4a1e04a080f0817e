// Self-checking testbench of a column of four ormflux_digital and their channels

`timescale 1ns / 1ps

module column_tb;

    `include "ormflux_tb.svh"

    localparam int CHANNELS = 4;

    // A reading may differ from the ideal count by one count plus this
    // share of it
    localparam real SPREAD = 0.15;

    // Simulated time after which the run ends as a failure
    localparam realtime TIME_LIMIT = 20.0e6;

    // Host. Every line is shared by the column except range_select, and the
    // host drives them 1 ns after a rising clk edge.
    logic                rst_n;
    logic                pwr_ok;
    logic                sample = 1'b0;
    logic [1:0]          window_select = 2'd0;
    logic [CHANNELS-1:0] range_select = '0;
    real                 photocurrent [CHANNELS];

    // Column
    logic [CHANNELS-1:0]       en;
    logic [CHANNELS-1:0]       range;
    logic [CHANNELS-1:0]       busy;
    logic [CHANNELS-1:0]       done;
    logic [CHANNELS-1:0][11:0] count;
    logic [CHANNELS-1:0]       pulse;
    logic [CHANNELS-1:0]       s;
    logic [CHANNELS-1:0]       en_clamped;
    logic [CHANNELS-1:0]       range_clamped;
    logic                      bias_en;

    assign bias_en = |en_clamped;

    // The logics' supply, switched by every channel's header at once
    logic vddl = 1'b1;

    // Records of the sample under way
    typedef enum {EN_LINE, BUSY_LINE, DONE_LINE} line_t;

    logic    recording = 1'b0;
    string   history [3 * CHANNELS];
    realtime first_en;
    realtime last_done;
    realtime bias_rise;
    realtime bias_falls [$];
    int      pulse_channel [$];
    realtime pulse_time [$];

    // An edge as +TIME or -TIME in ns, x for an unknown level
    function automatic string mark_at(input logic value, input realtime at);
        string level;
        case (value)
            1'b1: level = "+";
            1'b0: level = "-";
            default: level = "x";
        endcase
        return $sformatf("%s%.0f ", level, at);
    endfunction

    function automatic string mark(input logic value);
        return mark_at(value, $realtime);
    endfunction

    for (genvar i = 0; i < CHANNELS; i++) begin : lane
        ormflux_digital logic_block (
            .clk, .rst_n, .pwr_ok, .sample, .range_select (range_select[i]), .window_select,
            .pulse (pulse[i]), .en (en[i]), .range (range[i]), .count (count[i]),
            .done (done[i]), .busy (busy[i])
        );

        // Supply switch clamps
        assign en_clamped[i] = pwr_ok ? en[i] : 1'b0;
        assign range_clamped[i] = pwr_ok ? range[i] : 1'b0;

        // The channel needs its own EN and the column's bias
        ormflux_model channel (
            .photocurrent (photocurrent[i]), .en (en_clamped[i] && bias_en),
            .range (range_clamped[i]), .pulse (pulse[i]), .s (s[i])
        );

        // The supply's cycle, as ORMFLUX_SUPPLY_OFF in ormflux_tb.svh
        always @(negedge vddl) begin
            `ORMFLUX_SUPPLY_OFF(logic_block)
        end

        always @(posedge vddl) begin
            `ORMFLUX_SUPPLY_RETURN(logic_block)
        end

        // Edges
        always @(en[i])
            if (recording)
                history[EN_LINE * CHANNELS + i] = {history[EN_LINE * CHANNELS + i], mark(en[i])};

        always @(busy[i])
            if (recording)
                history[BUSY_LINE * CHANNELS + i] = {history[BUSY_LINE * CHANNELS + i],
                                                     mark(busy[i])};

        always @(done[i])
            if (recording)
                history[DONE_LINE * CHANNELS + i] = {history[DONE_LINE * CHANNELS + i],
                                                     mark(done[i])};

        always @(posedge en[i])
            if (recording && (first_en < 0.0 || $realtime < first_en))
                first_en = $realtime;

        always @(posedge done[i])
            if (recording && $realtime > last_done)
                last_done = $realtime;

        always @(posedge pulse[i]) begin
            pulse_channel.push_back(i);
            pulse_time.push_back($realtime);
        end
    end

    always @(posedge bias_en)
        if (recording && bias_rise < 0.0)
            bias_rise = $realtime;

    always @(negedge bias_en)
        if (recording)
            bias_falls.push_back($realtime);

    task automatic start_record;
        foreach (history[i])
            history[i] = "";
        first_en = -1.0;
        last_done = -1.0;
        bias_rise = -1.0;
        bias_falls.delete();
        pulse_channel.delete();
        pulse_time.delete();
        recording = 1'b1;
    endtask

    int wake_cycles;

    initial wake_cycles = lane[0].logic_block.control.WAKE_CYCLES;

    function automatic logic [63:0] outputs();
        return {en, range, busy, done, count};
    endfunction

    function automatic string show();
        return $sformatf("en=%b range=%b busy=%b done=%b count=%0d,%0d,%0d,%0d bias=%b",
                         en, range, busy, done, count[0], count[1], count[2], count[3],
                         bias_en);
    endfunction

    function automatic bit uniform(input logic [CHANNELS-1:0] lines);
        return lines === '0 || lines === '1;
    endfunction

    // Whole-run watches, while the supply is on
    logic watch = 1'b0;
    logic supply_on = 1'b1;
    int   unknown_events = 0;
    int   lockstep_strays = 0;

    always @(en, range, busy, done, count, posedge clk)
        if (watch && supply_on && any_unknown(outputs()))
            unknown_events++;

    always @(negedge clk)
        if (watch && supply_on && !(uniform(en) && uniform(busy) && uniform(done)))
            lockstep_strays++;

    // Light and range of each channel
    task automatic light(input real first, input real second, input real third,
                         input real fourth, input logic [CHANNELS-1:0] ranges);
        photocurrent[0] = first;
        photocurrent[1] = second;
        photocurrent[2] = third;
        photocurrent[3] = fourth;
        range_select = ranges;
    endtask

    // Host: start_clock, stop_clock and wait_ready in ormflux_tb.svh

    // Pulses of one channel in the window (open_time, close_time], and
    // whether one lies within NEAR of either edge
    task automatic tally(input int channel, input realtime open_time,
                         input realtime close_time, output int pulses, output bit near);
        pulses = 0;
        near = 1'b0;
        foreach (pulse_time[k])
            if (pulse_channel[k] == channel) begin
                if (pulse_time[k] > open_time && pulse_time[k] <= close_time)
                    pulses++;
                if (distance(pulse_time[k], open_time) < NEAR
                        || distance(pulse_time[k], close_time) < NEAR)
                    near = 1'b1;
            end
    endtask

    function automatic bit line_is(input line_t line, input string expected);
        for (int i = 0; i < CHANNELS; i++)
            if (history[line * CHANNELS + i] != expected)
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic string line_history(input line_t line);
        string text = "";
        for (int i = 0; i < CHANNELS; i++) begin
            if (i > 0)
                text = {text, "| "};
            text = {text, $sformatf("[%0d] %s", i, history[line * CHANNELS + i])};
        end
        return text;
    endfunction

    // One sample, called 1 ns after a rising clk edge with the clock running
    // and the light and ranges set. The sample is taken on edge T, EN rises
    // on T + 1, the window opens wake_cycles edges later and closes after its
    // length, and done rises two edges after that. A bit of above marks a
    // channel lit above the top of its range. Returns 1 ns after the edge
    // that raises done.
    task automatic run_sample(input string label, input logic [1:0] window_value,
                              input logic [CHANNELS-1:0] above = '0);
        int                  cycles;
        logic [CHANNELS-1:0] selected;
        logic [CHANNELS-1:0] done_before;
        logic [CHANNELS-1:0] range_at_en;
        realtime             taken_time;
        realtime             en_time;
        realtime             open_time;
        realtime             close_time;
        realtime             done_time;
        string               expected;
        string               name;
        bit                  near;
        bit                  early;
        int                  pulses;
        int                  ceiling;
        real                 ideal;
        string               detail;

        cycles = 256 << window_value;
        selected = range_select;
        done_before = done;
        window_select = window_value;
        start_record();
        sample = 1'b1;

        // Sample taken, EN one cycle later
        @(posedge clk);
        taken_time = $realtime;
        #1 check({label, ": sample taken"}, busy === '1 && en === '0, show());
        sample = 1'b0;
        @(posedge clk);
        en_time = $realtime;
        range_at_en = range;
        #1 check({label, ": EN one cycle later"}, en === '1 && busy === '1, show());

        // Wake and window
        repeat (wake_cycles) @(posedge clk);
        open_time = $realtime;
        #1 check({label, ": cleared when the window opens"},
                 done === '0 && count === '0 && en === '1, show());
        repeat (cycles) @(posedge clk);
        close_time = $realtime;
        repeat (2) @(posedge clk);
        done_time = $realtime;
        #1 check({label, ": done two cycles after the window, EN and busy low"},
                 done === '1 && en === '0 && busy === '0, show());
        recording = 1'b0;

        // Lockstep, each line on its expected edges
        check({label, ": EN of the column rose and fell together"},
              line_is(EN_LINE, {mark_at(1'b1, en_time), mark_at(1'b0, done_time)}),
              line_history(EN_LINE));
        check({label, ": busy of the column rose and fell together"},
              line_is(BUSY_LINE, {mark_at(1'b1, taken_time), mark_at(1'b0, done_time)}),
              line_history(BUSY_LINE));
        if (done_before === '1)
            expected = {mark_at(1'b0, open_time), mark_at(1'b1, done_time)};
        else if (done_before === '0)
            expected = mark_at(1'b1, done_time);
        else
            expected = "done uniform before the sample";
        check({label, ": done of the column fell and rose together"},
              line_is(DONE_LINE, expected), line_history(DONE_LINE));

        // Bias
        early = 1'b0;
        foreach (bias_falls[k])
            if (bias_falls[k] < last_done)
                early = 1'b1;
        check({label, ": bias enabled from the first EN to the last done"},
              first_en >= 0.0 && last_done >= first_en && bias_rise >= 0.0
                  && bias_rise <= first_en && !early && bias_en === 1'b0,
              $sformatf("first EN %.0f, last done %.0f, bias rose %.0f and fell %0d times, %0s",
                        first_en, last_done, bias_rise, bias_falls.size(),
                        early ? "early" : "not early"));

        // Each channel
        for (int i = 0; i < CHANNELS; i++) begin
            name = $sformatf("%s: channel %0d", label, i);

            check({name, " RANGE as its range_select"},
                  range_at_en[i] === selected[i] && range[i] === selected[i],
                  $sformatf("range_select=%b, RANGE %b at EN and %b at done",
                            selected[i], range_at_en[i], range[i]));

            tally(i, open_time, close_time, pulses, near);
            ceiling = (pulses > 4095) ? 4095 : pulses;
            detail = $sformatf("count=%0d pulses=%0d", count[i], pulses);
            if (near)
                detail = {detail, ", one near a window edge"};
            check({name, " count against the model's pulses"},
                  count[i] === 12'(ceiling) || (near && (count[i] === 12'(ceiling + 1)
                                                      || count[i] === 12'(ceiling - 1))),
                  detail);

            ideal = photocurrent[i] * cycles * CLK_PERIOD * 1e-9
                    / ((selected[i] ? C_HIGH : C_LOW) * GAP);
            if (above[i])
                check({name, " saturated above the top of the range"},
                      count[i] === 12'hfff && pulses > 4095,
                      $sformatf("count=%0d pulses=%0d ideal=%.1f", count[i], pulses, ideal));
            else
                check({name, " count against the ideal"},
                      (^count[i]) !== 1'bx && distance(count[i], ideal) <= 1.0 + SPREAD * ideal,
                      $sformatf("count=%0d ideal=%.2f", count[i], ideal));
        end
    endtask

    // Sleep with the clock stopped, from 1 ns after a rising edge to 1 ns
    // after another
    task automatic sleep(input string label, input realtime duration);
        logic [63:0] held;
        stop_clock();
        held = outputs();
        #(duration);
        check({label, ": held through sleep, bias off"},
              outputs() === held && en === '0 && busy === '0 && pulse === '0
                  && bias_en === 1'b0,
              show());
        start_clock();
    endtask

    // Power cycle. pwr_ok falls with PWR, which clears every output at once,
    // and rises POWER_GOOD_DELAY after the supply returns. A running clock
    // keeps running.
    task automatic power_cycle(input string label, input realtime off_time);
        pwr_ok = 1'b0;
        #1 check({label, ": every output cleared as pwr_ok falls"}, outputs() === '0, show());
        supply_on = 1'b0;
        vddl = 1'b0;
        #(off_time);
        check({label, ": EN clamped and bias off while the supply is off"},
              en_clamped === '0 && range_clamped === '0 && bias_en === 1'b0,
              $sformatf("en=%b, clamped %b, bias=%b", en, en_clamped, bias_en));
        vddl = 1'b1;
        #1 check({label, ": outputs at zero as the supply returns"}, outputs() === '0, show());
        supply_on = 1'b1;
        #(POWER_GOOD_DELAY) pwr_ok = 1'b1;
    endtask

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "column_tb: time-out at %0t", $realtime);
    end

    initial begin
        foreach (photocurrent[i])
            photocurrent[i] = 0.0;

        // Power-up: every flop unknown, pwr_ok low from the supply switch
        #20 pwr_ok = 1'b0;
        rst_n = 1'b0;
        watch = 1'b1;
        #1 check("power-up reset", outputs() === '0 && bias_en === 1'b0, show());
        #(POWER_GOOD_DELAY) pwr_ok = 1'b1;
        start_clock();
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        wait_ready();
        check("released from reset", outputs() === '0, show());

        // Mixed light, then the same pairs of light and range moved across
        // the column
        light(2e-9, 10e-9, 30e-9, 500e-9, 4'b1000);
        run_sample("mixed 512", 2'd1);
        light(500e-9, 2e-9, 10e-9, 30e-9, 4'b0001);
        run_sample("permuted 256", 2'd0);
        light(30e-9, 500e-9, 2e-9, 10e-9, 4'b0010);
        run_sample("permuted 2048", 2'd3);
        sleep("after permuted 2048", 20000.0);

        // Two channels in high range, in a 1024-cycle window
        light(20e-9, 5e-9, 1e-6, 40e-9, 4'b0101);
        run_sample("two high 1024", 2'd2);

        // Channel 1 above the top of low range, the others in range
        light(10e-9, 2e-6, 200e-9, 1e-6, 4'b1100);
        run_sample("channel 1 above the top 2048", 2'd3, 4'b0010);
        sleep("after channel 1 above the top", 20000.0);

        // Power cycle in sleep, from a held result
        stop_clock();
        power_cycle("power cycle in sleep", 20000.0);
        wait_ready();
        check("power cycle in sleep: idle after power-up, RANGE as selected",
              {en, busy, done, count} === '0 && range === range_select, show());
        light(2e-9, 10e-9, 30e-9, 500e-9, 4'b1000);
        run_sample("after power cycle 512", 2'd1);

        // range_select of channel 2 moved between samples: only its RANGE follows
        light(2e-9, 10e-9, 30e-9, 500e-9, 4'b1100);
        @(posedge clk);
        #1 check("channel 2 to high range between samples",
                 range === 4'b1100 && busy === '0 && en === '0, show());
        run_sample("channel 2 high 512", 2'd1);

        // PWR falling in a window with the clock running
        light(50e-9, 20e-9, 5e-9, 100e-9, 4'b1000);
        sample = 1'b1;
        @(posedge clk);
        #1 sample = 1'b0;
        repeat (wake_cycles + 1 + 200) @(posedge clk);
        #1 check("window open before PWR falls",
                 en === '1 && busy === '1 && done === '0 && bias_en === 1'b1, show());
        #100 pulse_time.delete();
        pulse_channel.delete();
        power_cycle("PWR falling in a window", 10000.0);
        check("PWR falling in a window: no pulse while off", pulse_time.size() == 0,
              $sformatf("%0d pulses", pulse_time.size()));
        wait_ready();
        check("PWR falling in a window: idle after power-up, RANGE as selected",
              {en, busy, done, count} === '0 && range === range_select, show());
        light(30e-9, 2e-9, 500e-9, 10e-9, 4'b0100);
        run_sample("after PWR falling in a window 512", 2'd1);

        sleep("end", 5000.0);

        // Whole run
        check("outputs never unknown after reset", unknown_events == 0,
              $sformatf("%0d events", unknown_events));
        check("EN, busy and done in lockstep on every falling clk edge", lockstep_strays == 0,
              $sformatf("%0d strays", lockstep_strays));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
