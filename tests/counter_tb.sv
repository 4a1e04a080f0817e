// Self-checking testbench of ormflux_counter

`timescale 1ns / 1ps

module counter_tb;

    localparam realtime CLK_PERIOD = 500.0;
    localparam int WINDOW = 512;
    localparam int LONG_WINDOW = 8192;
    localparam int SHORT_WINDOW = 16;

    logic clk = 1'b0;
    logic clk_enable = 1'b1;
    logic rst_n;
    logic start = 1'b0;
    logic enable;
    logic stop = 1'b0;
    logic pulse = 1'b0;

    logic [11:0] count;
    logic        done;

    int passed = 0;
    int failed = 0;

    // Device under test
    ormflux_counter dut (
        .clk, .rst_n, .start, .enable, .stop, .pulse, .count, .done
    );

    // Clock with gating for sleep
    always #(CLK_PERIOD / 2) if (clk_enable) clk = ~clk;

    // Pulse train
    realtime pulse_period = 3000.0;
    realtime pulse_width = 40.0;
    logic    train_on = 1'b0;
    logic    train_running = 1'b0;

    always @(posedge train_on) begin
        train_running = 1'b1;
        while (train_on) begin
            pulse = 1'b1;
            #(pulse_width);
            pulse = 1'b0;
            #(pulse_period - pulse_width);
        end
        train_running = 1'b0;
    end

    // Window strobes as ormflux_control drives them, 1 ns after each edge
    // like a flop: enable rises on the edge that takes start, stop is taken
    // two cycles after the window's last edge, and enable falls one cycle
    // after that.
    task automatic drive_window(input int cycles);
        start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        enable = 1'b1;
        repeat (cycles + 1) @(posedge clk);
        #1 stop = 1'b1;
        @(posedge clk);
        #1 stop = 1'b0;
        @(posedge clk);
        #1 enable = 1'b0;
    endtask

    task automatic abort_window;
        disable drive_window;
        start = 1'b0;
        stop = 1'b0;
        enable = 1'b0;
    endtask

    // Unknown outputs after reset
    logic watch_unknown = 1'b0;
    int   unknown_edges = 0;

    always @(posedge clk)
        if (watch_unknown && any_unknown({count, done}))
            unknown_edges++;

    // Icarus 13 can give $isunknown wrong on a concatenation, so we test
    // with a reduction XOR, which is unknown when any bit is x or z.
    function automatic bit any_unknown(input logic [12:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic check(input string name, input bit condition, input string detail);
        if (condition) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // The first edge of the train comes offset after a falling clk edge,
    // and start is taken on the rising edge 1750 ns after that falling edge.
    // The task returns half a cycle after that edge, with the window running.
    task automatic run_train(input realtime period, input realtime offset,
                             input int cycles);
        pulse_period = period;
        pulse_width = (period > 80.0) ? 40.0 : period / 2;
        @(negedge clk);
        #(offset);
        train_on = 1'b1;
        repeat (3) @(negedge clk);
        fork
            drive_window(cycles);
        join_none
        @(negedge clk);
    endtask

    task automatic stop_train;
        train_on = 1'b0;
        wait (train_running == 1'b0);
    endtask

    task automatic check_count(input string name, input logic [11:0] value,
                               input logic flag, input int expected);
        check(name, flag === 1'b1 && value === 12'(expected),
              $sformatf("count=%0d expected=%0d done=%b", value, expected, flag));
    endtask

    initial begin
        // Reset from unknown, with enable from a flop that reset clears
        #10 rst_n = 1'b0;
        enable = 1'b0;
        #90;
        check("reset", !any_unknown({count, done}) && count == 0 && done == 1'b0,
              $sformatf("count=%0d done=%b", count, done));
        repeat (4) @(posedge clk);
        #10 rst_n = 1'b1;
        watch_unknown = 1'b1;
        repeat (4) @(posedge clk);
        check("idle after reset", count == 0 && done == 1'b0 && !any_unknown({count, done}),
              $sformatf("count=%0d done=%b", count, done));

        // Inside the range, 3 us: edges 3000 k - 1750 ns after start is
        // taken, k = 1 to 85
        run_train(3000.0, 0.0, WINDOW);
        repeat (WINDOW + 1) @(posedge clk);
        #1 check("done timing", done == 1'b0,
                 $sformatf("done=%b one cycle before the window and synchronizer end", done));
        @(posedge clk);
        #1 check("done timing", done == 1'b1,
                 $sformatf("done=%b after %0d cycles", done, WINDOW + 2));
        check_count("3 us rate", count, done, 85);
        stop_train();

        // Above clk/2, 250 ns: 1024 edges in the window, two per clk cycle
        run_train(250.0, 125.0, WINDOW);
        repeat (WINDOW + 2) @(posedge clk);
        #1 check_count("250 ns rate", count, done, 1024);

        // Held while pulses continue, then through sleep with clk stopped
        repeat (200) @(posedge clk);
        #1 check_count("held with pulses", count, done, 1024);
        stop_train();
        @(negedge clk);
        clk_enable = 1'b0;
        #50000;
        check_count("held in sleep", count, done, 1024);
        clk_enable = 1'b1;
        repeat (3) @(negedge clk);

        // Next start clears
        start = 1'b1;
        @(posedge clk);
        #1 check("cleared by start", count == 0 && done == 1'b0,
                 $sformatf("count=%0d done=%b", count, done));
        @(negedge clk);
        start = 1'b0;

        // Design limit, 37 ns in a 16-cycle window: edges 37 k - 1625 ns
        // after start is taken, k = 44 to 260
        run_train(37.0, 125.0, SHORT_WINDOW);
        repeat (SHORT_WINDOW + 2) @(posedge clk);
        #1 check_count("37 ns rate", count, done, 217);
        stop_train();

        // Saturation at 50 ns: 5120 edges in the window
        run_train(50.0, 125.0, WINDOW);
        repeat (WINDOW + 2) @(posedge clk);
        #1 check_count("saturation at 50 ns", count, done, 4095);
        stop_train();

        // Saturation in a long window: 16384 edges, which would fold to 0
        run_train(250.0, 125.0, LONG_WINDOW);
        repeat (LONG_WINDOW + 2) @(posedge clk);
        #1 check_count("saturation in a long window", count, done, 4095);
        stop_train();

        // Reset during a window
        run_train(250.0, 125.0, WINDOW);
        repeat (100) @(posedge clk);
        #10 rst_n = 1'b0;
        abort_window();
        #10 check("reset in a window", count == 0 && done == 1'b0 && !any_unknown({count, done}),
                  $sformatf("count=%0d done=%b", count, done));
        stop_train();
        #1000 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        check("known outputs", unknown_edges == 0,
              $sformatf("%0d clk edges with an unknown output after reset", unknown_edges));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "counter testbench failed");
        $finish;
    end

endmodule
