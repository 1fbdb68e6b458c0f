# Logs and small testbenches for tests/test_logic.tcl, written the way Icarus prints and reads them

namespace eval logic_cases {}

# the end of a passing run of the self-checking testbench
proc logic_cases::good_log {} {
    return {comparisons 35644, en rises 947 (327 at the gap), ready rises 196, falls 195 with ready and 751 settling
failures = 0
benches/lna_wake_tb.sv:370: $finish called at 1112937500 (1ps)
}
}

proc logic_cases::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# a testbench that prints its result and finishes
proc logic_cases::finishing {path} {
    write $path {module case_tb;
    initial begin
        #10;
        $display("failures = 2");
        $finish;
    end
endmodule}
}

# one that runs until its watchdog stops it, with no result
proc logic_cases::fatal {path} {
    write $path {module case_tb;
    logic clk = 1'b0;
    always #5 clk = ~clk;
    initial begin
        #1000;
        $fatal(1, "simulation still running");
    end
endmodule}
}

# one that runs out of events without printing a result
proc logic_cases::silent {path} {
    write $path {module case_tb;
    initial begin
        #10;
        $display("done");
    end
endmodule}
}

# one that does not compile
proc logic_cases::broken {path} {
    write $path {module case_tb;
    initial begin
        undeclared = 1;
    end
endmodule}
}
