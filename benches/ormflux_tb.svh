// Shared parts of the logic testbenches, included at the top of the module
// of logic_tb.sv and of column_tb.sv: the host's clock and the channel's
// nominal values, the check task and its tallies, the test for an unknown
// bit, the distance between two times, and the flops of ormflux_digital
// that a supply cycle forces to unknown.

localparam realtime CLK_PERIOD = 500.0;

// A pulse this close to a window edge may be counted on either side
localparam realtime NEAR = 1.0;

// Ideal count: I x window / (C_int x gap), nominal values
localparam real GAP = 0.30;
localparam real C_LOW = 0.5e-12;
localparam real C_HIGH = 4.0e-12;

// pwr_ok rises this long after the supply returns
localparam realtime POWER_GOOD_DELAY = 2000.0;

// The host's clock line; clk_running starts and stops it
logic clk = 1'b0;
logic clk_running = 1'b0;

// Clock, stopped low between samples as the host does it
always begin
    wait (clk_running);
    #(CLK_PERIOD / 2) clk = 1'b1;
    #(CLK_PERIOD / 2) clk = 1'b0;
end

// Starts the clock, or waits for its next rising edge if it runs, and
// returns 1 ns after that edge, where the host drives its lines
task automatic start_clock;
    if (!clk_running) begin
        clk_running = 1'b1;
        repeat (4) @(posedge clk);
    end else begin
        @(posedge clk);
    end
    #1;
endtask

// Called 1 ns after a rising edge, so the clock stops low half a cycle later
task automatic stop_clock;
    clk_running = 1'b0;
    @(negedge clk);
endtask

// The host's wait after reset or pwr_ok: the synchronizer releases on the
// second clk edge and the control takes sample from the third, so sample
// may rise after that edge. Starts the clock and returns 1 ns after the
// third edge.
task automatic wait_ready;
    clk_running = 1'b1;
    repeat (3) @(posedge clk);
    #1;
endtask

// Results
int passed = 0;
int failed = 0;

task automatic check(input string name, input bit condition, input string detail);
    if (condition) begin
        passed++;
        $display("PASS %s: %s", name, detail);
    end else begin
        failed++;
        $display("FAIL %s: %s", name, detail);
    end
endtask

// A reduction XOR is unknown when any bit is x or z. Icarus 13 can give
// $isunknown wrong on a concatenation. A narrower value is widened with
// zeros, which leaves the XOR known.
function automatic bit any_unknown(input logic [63:0] value);
    return (^value) === 1'bx;
endfunction

function automatic realtime distance(input realtime first, input realtime second);
    return (first > second) ? first - second : second - first;
endfunction

// RTL has no supply, so while VDDL is off a testbench forces every flop of
// the logic BLOCK, and the gate that joins rst_n and pwr_ok, to unknown.
// Releasing them is the supply's return: the flops first and the gate last,
// which then falls under pwr_ok low and clears them as the level of the
// reset does in the circuit. The clock gate's latch takes the unknown from
// its enable. A flop added to the RTL is added here.
`define ORMFLUX_SUPPLY_OFF(BLOCK) \
    force BLOCK.reset_in_n = 1'bx; \
    force BLOCK.reset_sync = 'x; \
    force BLOCK.control.sample_previous = 1'bx; \
    force BLOCK.control.busy = 1'bx; \
    force BLOCK.control.en = 1'bx; \
    force BLOCK.control.range = 1'bx; \
    force BLOCK.control.enable = 1'bx; \
    force BLOCK.control.cycle = 'x; \
    force BLOCK.counter.pulse_gray = 'x; \
    force BLOCK.counter.sync_first = 'x; \
    force BLOCK.counter.sync_second = 'x; \
    force BLOCK.counter.count = 'x; \
    force BLOCK.counter.done = 1'bx;

`define ORMFLUX_SUPPLY_RETURN(BLOCK) \
    release BLOCK.control.sample_previous; \
    release BLOCK.control.busy; \
    release BLOCK.control.en; \
    release BLOCK.control.range; \
    release BLOCK.control.enable; \
    release BLOCK.control.cycle; \
    release BLOCK.counter.pulse_gray; \
    release BLOCK.counter.sync_first; \
    release BLOCK.counter.sync_second; \
    release BLOCK.counter.count; \
    release BLOCK.counter.done; \
    release BLOCK.reset_sync; \
    release BLOCK.reset_in_n;
