// Self-checking testbench of ormflux_digital around the channel's model

`timescale 1ns / 1ps

module logic_tb;

    `include "ormflux_tb.svh"

    // The window must open after the first period, which the specification
    // ends within 5 us of EN from 50 nA up in low range
    localparam realtime FIRST_PERIOD_LIMIT = 5000.0;
    localparam real FIRST_PERIOD_CURRENT = 50e-9;

    // A count may lie within this share of the ideal
    localparam real GAIN_MIN = 0.8;
    localparam real GAIN_MAX = 1.2;

    // Simulated time after which the run ends as a failure
    localparam realtime TIME_LIMIT = 50.0e6;

    // Host and channel. The host's logic drives sample, range_select and
    // window_select 1 ns after a rising clk edge, as its flops would.
    logic        rst_n;
    logic        pwr_ok = 1'b1;
    logic        sample = 1'b0;
    logic        range_select = 1'b0;
    logic [1:0]  window_select = 2'd0;
    real         photocurrent = 0.0;

    logic        en;
    logic        range;
    logic        busy;
    logic        done;
    logic [11:0] count;
    logic        pulse;
    logic        s;

    ormflux_digital dut (
        .clk, .rst_n, .pwr_ok, .sample, .range_select, .window_select, .pulse,
        .en, .range, .count, .done, .busy
    );

    // ormflux_power clamps EN and RANGE to 0 while pwr_ok is low
    logic en_clamped;
    logic range_clamped;

    assign en_clamped = pwr_ok ? en : 1'b0;
    assign range_clamped = pwr_ok ? range : 1'b0;

    ormflux_model channel (
        .photocurrent, .en (en_clamped), .range (range_clamped), .pulse, .s
    );

    int wake_cycles;
    int en_before_power;

    initial wake_cycles = dut.control.WAKE_CYCLES;

    function automatic logic [15:0] outputs();
        return {en, range, busy, done, count};
    endfunction

    function automatic string show();
        return $sformatf("en=%b range=%b busy=%b done=%b count=%0d", en, range, busy, done, count);
    endfunction

    // Supply: see ORMFLUX_SUPPLY_OFF in ormflux_tb.svh
    logic supply_on = 1'b1;
    logic powered_up = 1'b0;

    task automatic supply_off;
        supply_on = 1'b0;
        `ORMFLUX_SUPPLY_OFF(dut)
    endtask

    task automatic supply_return;
        `ORMFLUX_SUPPLY_RETURN(dut)
    endtask

    // Unknown outputs, while the supply is on
    logic watch = 1'b0;
    int   unknown_events = 0;
    int   power_up_unknowns = 0;

    always @(en, range, busy, done, count, posedge clk)
        if (watch && supply_on && any_unknown(outputs())) begin
            unknown_events++;
            if (powered_up)
                power_up_unknowns++;
        end

    // Output changes between falling clk edges
    //
    // EN and done may change only while busy, RANGE only while busy and EN
    // are low, and count only while busy and never while done stays high.
    // Sleep lies between two falling edges, so a change in it is caught
    // too. A reset clears outputs at any time, and skips the comparison.
    logic [15:0] previous;
    logic        reset_seen = 1'b0;
    int          en_strays = 0;
    int          range_strays = 0;
    int          count_strays = 0;
    int          done_strays = 0;

    always @(negedge rst_n, negedge pwr_ok) reset_seen = 1'b1;

    always @(negedge clk) begin
        if (watch && !reset_seen && !any_unknown(previous)) begin
            if (en !== previous[15] && previous[13] !== 1'b1)
                en_strays++;
            if (range !== previous[14] && (previous[13] !== 1'b0 || previous[15] !== 1'b0
                                           || en !== 1'b0))
                range_strays++;
            if (done !== previous[12] && previous[13] !== 1'b1)
                done_strays++;
            if (count !== previous[11:0]
                    && (previous[13] !== 1'b1 || (previous[12] === 1'b1 && done === 1'b1)))
                count_strays++;
        end
        previous = outputs();
        reset_seen = (rst_n !== 1'b1 || pwr_ok !== 1'b1);
    end

    // EN edges
    int en_toggles = 0;

    always @(en)
        if (watch)
            en_toggles++;

    // Model pulses
    realtime pulse_edges [$];

    always @(posedge pulse) pulse_edges.push_back($realtime);

    // Host: start_clock, stop_clock and wait_ready in ormflux_tb.svh

    // One sample, called 1 ns after a rising clk edge with the clock
    // running. The host raises sample for one cycle (or holds it), and the
    // task walks the edges that the sequence must take: the sample is taken
    // on edge T, EN rises on T + 1, the window opens wake_cycles edges later
    // and closes after its length, and done rises two edges after that. It
    // returns 1 ns after the edge that raises done.
    typedef enum {IN_RANGE, ABOVE_TOP} light_t;

    task automatic run_sample(input string label, input logic range_value,
                              input logic [1:0] window_value, input real current,
                              input light_t light, input bit flip_range = 1'b0,
                              input bit hold_sample = 1'b0);
        int          cycles;
        int          en_before;
        logic        done_before;
        logic [11:0] count_before;
        realtime     en_time;
        realtime     open_time;
        realtime     close_time;
        int          tally;
        int          expected;
        bit          near;
        real         ideal;
        real         capacitance;
        string       detail;

        cycles = 256 << window_value;
        photocurrent = current;
        range_select = range_value;
        window_select = window_value;
        sample = 1'b1;
        pulse_edges.delete();
        en_before = en_toggles;

        // Sample taken, EN one cycle later
        @(posedge clk);
        #1 check({label, ": sample taken"}, busy === 1'b1 && en === 1'b0, show());
        if (!hold_sample)
            sample = 1'b0;
        done_before = done;
        count_before = count;
        @(posedge clk);
        en_time = $realtime;
        #1 check({label, ": EN one cycle later"},
                 en === 1'b1 && busy === 1'b1 && range === range_value, show());

        // Wake, with the last result held
        repeat (wake_cycles - 1) @(posedge clk);
        #1 check({label, ": result held through the wake"},
                 done === done_before && count === count_before && en === 1'b1, show());
        @(posedge clk);
        open_time = $realtime;
        #1 check({label, ": cleared when the window opens"},
                 done === 1'b0 && count === 12'd0 && en === 1'b1, show());

        // Window, with range_select moved halfway when asked
        repeat (cycles / 2) @(posedge clk);
        if (flip_range)
            #1 range_select = !range_value;
        repeat (cycles - cycles / 2) @(posedge clk);
        close_time = $realtime;

        // Synchronizer
        @(posedge clk);
        #1 check({label, ": window held open for the synchronizer"},
                 done === 1'b0 && en === 1'b1 && busy === 1'b1, show());
        @(posedge clk);
        #1 check({label, ": done two cycles after the window, EN and busy low"},
                 done === 1'b1 && en === 1'b0 && busy === 1'b0 && range === range_value,
                 show());
        check({label, ": EN rose and fell once"}, en_toggles - en_before == 2,
              $sformatf("%0d changes of EN", en_toggles - en_before));

        // Count against the model's own pulses in the window
        tally = 0;
        near = 1'b0;
        foreach (pulse_edges[i]) begin
            if (pulse_edges[i] > open_time && pulse_edges[i] <= close_time)
                tally++;
            if (distance(pulse_edges[i], open_time) < NEAR
                    || distance(pulse_edges[i], close_time) < NEAR)
                near = 1'b1;
        end
        expected = (tally > 4095) ? 4095 : tally;
        detail = $sformatf("count=%0d pulses=%0d", count, tally);
        if (near)
            detail = {detail, ", one near a window edge"};
        check({label, ": count against the model's pulses"},
              count === 12'(expected) || (near && (count === 12'(expected + 1)
                                                    || count === 12'(expected - 1))),
              detail);

        // Count against the ideal
        capacitance = range_value ? C_HIGH : C_LOW;
        ideal = current * cycles * CLK_PERIOD * 1e-9 / (capacitance * GAP);
        if (light == ABOVE_TOP)
            check({label, ": saturated above the top of the range"},
                  count === 12'hfff && tally > 4095,
                  $sformatf("count=%0d pulses=%0d ideal=%.1f", count, tally, ideal));
        else
            check({label, ": count against the ideal"},
                  count >= GAIN_MIN * ideal - 1.0 && count <= GAIN_MAX * ideal + 1.0,
                  $sformatf("count=%0d ideal=%.2f", count, ideal));

        if (!range_value && current >= FIRST_PERIOD_CURRENT)
            check({label, ": first period ends before the window opens"},
                  pulse_edges.size() > 0 && pulse_edges[0] < open_time,
                  $sformatf("first pulse %.3f us after EN, window at %.3f us",
                            (pulse_edges[0] - en_time) / 1000.0,
                            (open_time - en_time) / 1000.0));
    endtask

    // A sample taken and run the given number of cycles into its window
    task automatic enter_window(input logic range_value, input logic [1:0] window_value,
                                input real current, input int cycles);
        sample = 1'b1;
        range_select = range_value;
        window_select = window_value;
        photocurrent = current;
        @(posedge clk);
        #1 sample = 1'b0;
        repeat (wake_cycles + 1 + cycles) @(posedge clk);
    endtask

    // Sleep with the clock stopped. Called 1 ns after a rising edge, it
    // returns likewise.
    task automatic sleep(input string label, input realtime duration);
        logic [15:0] held;
        stop_clock();
        held = outputs();
        #(duration);
        check({label, ": held through sleep"},
              outputs() === held && en === 1'b0 && busy === 1'b0 && pulse === 1'b0,
              show());
        start_clock();
    endtask

    // Reset, asserted between clk edges and released 1 ns after one
    task automatic reset(input string label, input int cycles);
        #100 rst_n = 1'b0;
        #1 check({label, ": every output cleared at once"},
                 outputs() === 16'd0, show());
        if (clk_running)
            repeat (cycles) @(posedge clk);
        else
            #(cycles * CLK_PERIOD);
        #1 rst_n = 1'b1;
    endtask

    // Power cycle. PWR falls at any time, and pwr_ok with it, which must
    // clear every output at once. The supply is off for the given time,
    // then returns with pwr_ok still low, and pwr_ok rises after
    // POWER_GOOD_DELAY. The clock runs through it if it was running.
    task automatic power_cycle(input string label, input realtime off_time);
        pwr_ok = 1'b0;
        #1 check({label, ": every output cleared at once as pwr_ok falls"},
                 outputs() === 16'd0, show());
        supply_off();
        #(off_time);
        supply_return();
        #1 check({label, ": outputs at zero as the supply returns"},
                 outputs() === 16'd0, show());
        supply_on = 1'b1;
        powered_up = 1'b1;
        #(POWER_GOOD_DELAY) pwr_ok = 1'b1;
    endtask

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "logic_tb: time-out at %0t", $realtime);
    end

    initial begin
        // Power-up: every flop unknown, clock stopped
        #20 rst_n = 1'b0;
        watch = 1'b1;
        #1 check("power-up reset", outputs() === 16'd0, show());
        start_clock();
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 check("released from reset", outputs() === 16'd0, show());
        check("wake wait covers the first period",
              wake_cycles * CLK_PERIOD >= FIRST_PERIOD_LIMIT,
              $sformatf("%0d cycles, %.1f us", wake_cycles, wake_cycles * CLK_PERIOD / 1000.0));

        // Low range
        run_sample("low 50 nA 512", 1'b0, 2'd1, 50e-9, IN_RANGE);
        run_sample("low 1 nA 2048", 1'b0, 2'd3, 1e-9, IN_RANGE);
        sleep("after low 1 nA", 20000.0);
        run_sample("low 10 nA 256", 1'b0, 2'd0, 10e-9, IN_RANGE);
        run_sample("low 2 uA 2048", 1'b0, 2'd3, 2e-6, ABOVE_TOP);
        sleep("after low 2 uA", 50000.0);

        // High range, with range_select moved while EN is high
        run_sample("high 20 nA 1024", 1'b1, 2'd2, 20e-9, IN_RANGE);
        run_sample("high 200 nA 512", 1'b1, 2'd1, 200e-9, IN_RANGE, 1'b1);
        run_sample("high 1 uA 2048", 1'b1, 2'd3, 1e-6, IN_RANGE);
        run_sample("high 20 uA 2048", 1'b1, 2'd3, 20e-6, ABOVE_TOP);
        sleep("after high 20 uA", 20000.0);

        // Back to back: each sample raised on the edge after done
        run_sample("back to back low 50 nA 256", 1'b0, 2'd0, 50e-9, IN_RANGE);
        run_sample("back to back low 5 nA 256", 1'b0, 2'd0, 5e-9, IN_RANGE);
        run_sample("back to back high 500 nA 512", 1'b1, 2'd1, 500e-9, IN_RANGE);
        sleep("after back to back", 20000.0);

        // Reset in sleep
        stop_clock();
        reset("reset in sleep", 4);
        start_clock();
        run_sample("after reset in sleep low 20 nA 256", 1'b0, 2'd0, 20e-9, IN_RANGE);

        // Reset in a window
        enter_window(1'b1, 2'd2, 100e-9, 300);
        reset("reset in a window", 3);
        repeat (3) @(posedge clk);
        #1 run_sample("after reset in a window low 30 nA 512", 1'b0, 2'd1, 30e-9, IN_RANGE);

        // A sample held high runs once
        run_sample("held low 20 nA 256", 1'b0, 2'd0, 20e-9, IN_RANGE, 1'b0, 1'b1);
        repeat (20) @(posedge clk);
        #1 check("held sample runs once", busy === 1'b0 && en === 1'b0 && done === 1'b1, show());
        sample = 1'b0;
        repeat (2) @(posedge clk);
        #1;

        // Power cycle with rst_n high and the clock stopped, from a held result
        stop_clock();
        power_cycle("power cycle in sleep", 20000.0);
        check("power cycle in sleep: rst_n high, outputs at zero as pwr_ok rises",
              outputs() === 16'd0 && rst_n === 1'b1, show());
        wait_ready();
        check("power cycle in sleep: idle after power-up", outputs() === 16'd0, show());
        run_sample("after power cycle in sleep low 50 nA 512", 1'b0, 2'd1, 50e-9, IN_RANGE);

        // Power cycle with sample left high from the last sample and the
        // clock running: nothing starts until sample has been low
        run_sample("held high 200 nA 256", 1'b1, 2'd0, 200e-9, IN_RANGE, 1'b0, 1'b1);
        power_cycle("power cycle with sample high", 10000.0);
        wait_ready();
        check("power cycle with sample high: idle after power-up",
              {en, busy, done, count} === 15'd0 && sample === 1'b1, show());
        en_before_power = en_toggles;
        repeat (20) @(posedge clk);
        #1 check("power cycle with sample high: no sample starts",
                 {en, busy, done, count} === 15'd0 && en_toggles == en_before_power, show());
        sample = 1'b0;
        @(posedge clk);
        #1 run_sample("after sample low again high 200 nA 256", 1'b1, 2'd0, 200e-9, IN_RANGE);

        // PWR falling in a window, with the clock running
        enter_window(1'b0, 2'd1, 20e-9, 200);
        #1 check("window open before PWR falls",
                 en === 1'b1 && busy === 1'b1 && done === 1'b0 && count > 0, show());
        #100 pulse_edges.delete();
        power_cycle("PWR falling in a window", 10000.0);
        check("PWR falling in a window: no pulse while off", pulse_edges.size() == 0,
              $sformatf("%0d pulses", pulse_edges.size()));
        wait_ready();
        check("PWR falling in a window: idle after power-up", outputs() === 16'd0, show());
        run_sample("after PWR falling in a window low 30 nA 512", 1'b0, 2'd1, 30e-9, IN_RANGE);

        #1 sleep("end", 5000.0);

        // Whole run
        check("outputs never unknown after reset", unknown_events == 0,
              $sformatf("%0d events", unknown_events));
        check("outputs never unknown after a power-up", power_up_unknowns == 0,
              $sformatf("%0d events", power_up_unknowns));
        check("EN changes only while busy", en_strays == 0,
              $sformatf("%0d strays", en_strays));
        check("RANGE changes only while EN and busy are low", range_strays == 0,
              $sformatf("%0d strays", range_strays));
        check("done changes only while busy", done_strays == 0,
              $sformatf("%0d strays", done_strays));
        check("count held while done and between samples", count_strays == 0,
              $sformatf("%0d strays", count_strays));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
