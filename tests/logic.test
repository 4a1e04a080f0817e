package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]

set log {PASS power-up reset: en=0 range=0 busy=0 done=0 count=0
FAIL low 2 uA 2048: saturated above the top of the range: count=446 pulses=4542
PASS released from reset: en=0 range=0 busy=0 done=0 count=0
2 passed, 1 failed
logic_tb.sv:377: $finish called at 6688874000000 (1fs)
}

test summary-1 {counts and failed checks} -body {
    set summary [logic_summary $log]
    list [dict get $summary passed] [dict get $summary failed] [llength [dict get $summary failures]]
} -result {2 1 1}

test summary-2 {a log without its summary fails} -body {
    logic_summary [string map {"2 passed, 1 failed" ""} $log]
} -returnCodes error -result {the testbench printed no summary line}

test summary-3 {a garbled summary fails} -body {
    logic_summary [string map {"2 passed, 1 failed" "2 passed, x failed"} $log]
} -returnCodes error -result {the testbench printed no summary line}

test summary-4 {two summaries fail} -body {
    logic_summary "$log\n0 passed, 0 failed\n"
} -returnCodes error -result {the testbench printed more than one summary line}

test summary-5 {FAIL lines that disagree with the summary fail} -body {
    logic_summary [string map {"2 passed, 1 failed" "2 passed, 2 failed"} $log]
} -returnCodes error -result {the summary gives 2 failed checks, the log 1}

set column_log {PASS mixed 512: sample taken: en=0000 range=1000 busy=1111 done=0000
FAIL mixed 512: channel 1 count against the ideal: count=30 ideal=17.07
FAIL mixed 512: bias enabled from the first EN to the last done: fell 2 times, early
5 passed, 2 failed
}

test failures-1 {the failed checks of both testbenches add up} -setup {
    set single [makeFile $log logic_tb.log]
    set column [makeFile $column_log column_tb.log]
} -body {
    set summary [logic_failures [dict create logic_tb $single column_tb $column]]
    list [dict get $summary failed] [lmap line [dict get $summary failures] {lindex $line 0}]
} -cleanup {
    removeFile logic_tb.log
    removeFile column_tb.log
} -result {3 {logic_tb: column_tb: column_tb:}}

test failures-2 {a missing log fails} -setup {
    set single [makeFile $log logic_tb.log]
} -body {
    set missing [file join [temporaryDirectory] none.log]
    logic_failures [dict create logic_tb $single column_tb $missing]
} -cleanup {
    removeFile logic_tb.log
} -returnCodes error -match glob -result {column_tb left no log at *none.log}

test failures-3 {a garbled log fails} -setup {
    set single [makeFile $log logic_tb.log]
    set column [makeFile [string map {"2 failed" "two failed"} $column_log] column_tb.log]
} -body {
    logic_failures [dict create logic_tb $single column_tb $column]
} -cleanup {
    removeFile logic_tb.log
    removeFile column_tb.log
} -returnCodes error -result {column_tb: the testbench printed no summary line}

test failures-4 {a log cut off before its summary fails} -setup {
    set single [makeFile $log logic_tb.log]
    set column [makeFile [lindex [split $column_log \n] 0] column_tb.log]
} -body {
    logic_failures [dict create logic_tb $single column_tb $column]
} -cleanup {
    removeFile logic_tb.log
    removeFile column_tb.log
} -returnCodes error -result {column_tb: the testbench printed no summary line}

test failures-5 {no logs fail} -body {
    logic_failures {}
} -returnCodes error -result {no testbench logs}

set cells {module sg13g2_inv_1 (Y, A);
	output Y;
endmodule

module sg13g2_lgcp_1 (GCLK, CLK, GATE);
	output GCLK;
	and (GCLK, CLK, GATE);
endmodule

module sg13g2_lgcp_2 (GCLK, CLK, GATE);
endmodule
}

test cell-1 {one module taken alone} -body {
    cell_model $cells sg13g2_lgcp_1
} -result "module sg13g2_lgcp_1 (GCLK, CLK, GATE);\n\toutput GCLK;\n\tand (GCLK, CLK, GATE);\nendmodule\n"

test cell-2 {a missing cell fails} -body {
    cell_model $cells sg13g2_lgcp_4
} -returnCodes error -result {no module sg13g2_lgcp_4 in the kit's cell models}

test bench-1 {a missing parameter file fails with no figure} -setup {
    set folder [makeDirectory logic_run]
} -body {
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches logic.tcl] \
                         [file join $folder none.par] 2>@1} output]
    list $code [regexp -line {^failures = } $output] [string match "logic: no readable model parameters*" $output]
} -cleanup {
    removeDirectory logic_run
} -result {1 0 1}

test bench-2 {a testbench that stops on an error fails with no figure} -setup {
    set folder [makeDirectory logic_run]
    set typical [read_text [file join $root tests cases model_typical.par]]
    set broken [makeFile [join [lrange [split [string trim $typical] \n] 0 end-1] \n] no_sleep.par]
} -body {
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root benches logic.tcl] \
                         $broken 2>@1} output]
    list $code [regexp -line {^failures = } $output] \
        [string match "logic: vvp failed on logic_tb*" $output]
} -cleanup {
    removeFile no_sleep.par
    removeDirectory logic_run
} -result {1 0 1}

cleanupTests
