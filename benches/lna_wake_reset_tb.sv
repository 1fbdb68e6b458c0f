`timescale 1ns / 1ps

// Reset test of lna_wake: X and Z on wake, and reset asserted in the middle of activity
module lna_wake_reset_tb;

    localparam realtime PERIOD   = 31.25;   // 32 MHz
    localparam realtime WATCHDOG = 1_000_000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic wake = 1'bx;
    logic en;
    logic ready;

    lna_wake dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .en    (en),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // sampling
    // Outputs are sampled in the middle of every cycle, 1 ps after each of their own changes and
    // 1 ps after every reset assertion. Before the first assertion they are allowed to be unknown.
    logic armed = 1'b0;
    int   samples = 0;
    int   unknown_outputs = 0;

    task automatic sample(input string when);
        if (armed) begin
            samples++;
            if ((^en) === 1'bx) begin
                unknown_outputs++;
                $display("UNKNOWN at %0t (%s): en %b", $realtime, when, en);
            end
            if ((^ready) === 1'bx) begin
                unknown_outputs++;
                $display("UNKNOWN at %0t (%s): ready %b", $realtime, when, ready);
            end
        end
    endtask

    always @(negedge clk) begin
        sample("mid-cycle");
    end

    always @(en or ready) begin
        #0.001;
        sample("output change");
    end

    always @(negedge rst_n) begin
        armed = 1'b1;
        #0.001;
        sample("reset asserted");
    end

    // stimulus
    logic values[] = '{1'bx, 1'bz, 1'b1, 1'b0, 1'bx, 1'b1, 1'bz, 1'bx};

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic release_reset();
        @(posedge clk);
        #1;
        rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // no reset yet: unknown wake, then floating wake
        clocks(3);
        wake = 1'bz;
        clocks(2);

        // reset asserted between edges with wake floating, then every value of wake while held
        #5;
        rst_n = 1'b0;
        foreach (values[v]) begin
            clocks(2);
            #3;
            wake = values[v];
        end

        // release with wake unknown, then floating
        release_reset();
        clocks(6);
        wake = 1'bz;
        clocks(6);

        // up to ready, then unknown and floating wake while enabled
        wake = 1'b1;
        clocks(50);
        wake = 1'bx;
        clocks(3);
        wake = 1'bz;
        clocks(3);
        wake = 1'b1;
        clocks(10);

        // reset with ready high and wake unknown, released with wake high
        #9;
        wake = 1'bx;
        #2;
        rst_n = 1'b0;
        clocks(3);
        wake = 1'b1;
        release_reset();
        clocks(20);

        // reset while settling, with wake floating
        #4;
        wake = 1'bz;
        rst_n = 1'b0;
        clocks(2);
        release_reset();
        wake = 1'b1;
        clocks(50);

        // reset in the gap after a drop, with wake unknown
        wake = 1'b0;
        clocks(4);
        wake = 1'bx;
        #6;
        rst_n = 1'b0;
        clocks(1);
        release_reset();
        wake = 1'b1;
        clocks(50);

        // reset asserted on a rising edge, and released as wake goes from unknown to high
        @(posedge clk);
        rst_n = 1'b0;
        wake  = 1'bx;
        clocks(2);
        @(posedge clk);
        #1;
        rst_n = 1'b1;
        wake  = 1'b1;
        clocks(50);

        // the test must have sampled the outputs under reset and after it
        if (samples < 200) begin
            $fatal(1, "only %0d samples", samples);
        end

        $display("samples %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $fatal(1, "simulation still running at %0t", $realtime);
    end

endmodule
