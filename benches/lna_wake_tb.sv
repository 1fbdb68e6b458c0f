`timescale 1ns / 1ps

// Self-checking testbench of lna_wake against a cycle model of the sequencer
module lna_wake_tb;

    localparam realtime PERIOD       = 31.25;   // 32 MHz
    localparam int      GAP          = 4;
    localparam int      SETTLE       = 40;
    localparam int      RANDOM_STEPS = 3000;
    localparam realtime WATCHDOG     = 20_000_000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic wake;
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

    // failures
    int failures = 0;
    int compares = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40) begin
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    // reference model
    // Every decision uses wake as sampled two edges earlier. The reset synchroniser holds the
    // sequencer for two more edges after release. The gap is counted in edges since en fell, and
    // the RTL treats the first edge out of reset as such a fall, so en can rise on the seventh
    // edge after release at the earliest.
    int   model_held;
    int   model_edges;
    int   model_fell_at;
    int   model_rose_at;
    logic [1:0] model_samples;
    logic model_en;
    logic model_ready;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_held    = 2;
            model_edges   = 0;
            model_fell_at = 1;
            model_rose_at = 0;
            model_samples = 2'b00;
            model_en      = 1'b0;
            model_ready   = 1'b0;
        end else if (model_held > 0) begin
            model_held--;
        end else begin
            model_edges++;
            if (model_en && !model_samples[1]) begin
                model_en      = 1'b0;
                model_ready   = 1'b0;
                model_fell_at = model_edges;
            end else if (!model_en && model_samples[1] && model_edges - model_fell_at >= GAP) begin
                model_en      = 1'b1;
                model_rose_at = model_edges;
            end else if (model_en && model_edges - model_rose_at >= SETTLE) begin
                model_ready = 1'b1;
            end
            model_samples = {model_samples[0], wake};
        end
    end

    // model against the RTL
    logic reset_seen = 1'b0;

    task automatic compare(input string when);
        compares++;
        if (en !== model_en || ready !== model_ready) begin
            fail($sformatf("%s: en %b ready %b, model en %b ready %b", when, en, ready, model_en, model_ready));
        end
    endtask

    always @(negedge clk) begin
        if (reset_seen) begin
            compare("mid-cycle");
        end
    end

    // The first reset is also caught on a clock edge, because the drive of rst_n from X to 0 at
    // time 0 can come before this process waits on it.
    always @(posedge clk) begin
        if (rst_n === 1'b0) begin
            reset_seen = 1'b1;
        end
    end

    // Outputs must be low as soon as reset is asserted, before any clock edge.
    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #0.001;
        compare("reset asserted");
    end

    // checks on the outputs alone
    // wake as the flops see it at each rising edge: bit 0 is the latest edge
    logic [2:0] wake_edges = 3'b000;

    always @(posedge clk) begin
        wake_edges <= {wake_edges[1:0], wake};
    end

    realtime en_rose_at = 0.0;
    realtime en_fell_at = 0.0;
    logic    en_seen    = 1'b0;
    logic    ready_seen = 1'b0;

    // coverage
    int rises          = 0;
    int rises_at_gap   = 0;
    int ready_rises    = 0;
    int falls_ready    = 0;
    int falls_settling = 0;
    int resets_ready   = 0;

    function automatic logic near(input realtime a, input realtime b);
        return (a - b < 0.0005) && (b - a < 0.0005);
    endfunction

    always @(negedge rst_n) begin
        if (en === 1'b1 && ready === 1'b1) begin
            resets_ready++;
        end
        en_fell_at = $realtime;
    end

    always @(en or ready) begin
        realtime now;
        now = $realtime;
        #0.001;
        if (!reset_seen) begin
            // power-up, before the first reset
        end else if ((^{en, ready}) === 1'bx) begin
            fail($sformatf("unknown output: en %b ready %b", en, ready));
        end else begin
            if (en && !en_seen) begin
                rises++;
                if (now - en_fell_at < GAP * PERIOD - 0.0005) begin
                    fail($sformatf("en rose %0.3f ns after it fell", now - en_fell_at));
                end
                if (near(now - en_fell_at, GAP * PERIOD)) begin
                    rises_at_gap++;
                end
                if (wake_edges[2] !== 1'b1) begin
                    fail("en rose without wake sampled high two edges earlier");
                end
                en_rose_at = now;
            end
            if (!en && en_seen) begin
                if (ready_seen) falls_ready++;
                else            falls_settling++;
                en_fell_at = now;
            end
            if (ready && !ready_seen) begin
                ready_rises++;
                if (!near(now - en_rose_at, SETTLE * PERIOD)) begin
                    fail($sformatf("ready rose %0.3f ns after en", now - en_rose_at));
                end
            end
            if (!ready && ready_seen && en) begin
                fail("ready fell while en stayed high");
            end
            if (ready && !en) begin
                fail("ready high while en is low");
            end
            en_seen    = en;
            ready_seen = ready;
        end
    end

    // ready must not be late: en held for the settle time means ready is high
    always @(negedge clk) begin
        if (reset_seen && rst_n && en === 1'b1 && en_seen
                && $realtime - en_rose_at > SETTLE * PERIOD && ready !== 1'b1) begin
            fail("ready still low with en high for longer than the settle time");
        end
    end

    // stimulus helpers
    int seed = 1729;

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic set_wake(input logic value);
        @(negedge clk);
        wake = value;
    endtask

    // sets wake the given time after the next rising edge, or before it when negative
    task automatic near_edge(input logic value, input realtime offset);
        if (offset >= 0) begin
            @(posedge clk);
            #(offset);
        end else begin
            @(negedge clk);
            #(PERIOD / 2 + offset);
        end
        wake = value;
    endtask

    // A random wait in picoseconds. Waits that would land exactly on a clock edge are moved by
    // 1 ps, because the sampling order at the edge is a simulator race and not a design property.
    task automatic wait_ps(input int picoseconds);
        longint ends;
        ends = longint'($realtime * 1000.0 + 0.5) + picoseconds;
        if (ends % 15625 == 0) begin
            picoseconds++;
        end
        #(picoseconds * 0.001);
    endtask

    // Reset is asserted at any time and released just after a rising edge, as by a reset synchroniser.
    task automatic pulse_reset(input int cycles);
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
        #1;
        rst_n = 1'b1;
    endtask

    // one drop of wake from high, low over the given number of rising edges
    task automatic drop(input int edges);
        set_wake(1'b0);
        clocks(edges);
        wake = 1'b1;
    endtask

    // sequences
    int      high_lengths[] = '{1, 2, 3, 4, 5, SETTLE - 1, SETTLE, SETTLE + 1, SETTLE + 4};
    int      low_lengths[]  = '{1, 2, 3, 4, 5};
    realtime offsets[]      = '{-0.001, 0.001, -0.5, 0.5, -15.0, 15.0};

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up: wake toggling while in reset and just after release
        rst_n = 1'b0;
        wake  = 1'b0;
        #3;
        wake = 1'b1;
        #20;
        wake = 1'b0;
        #41;
        wake = 1'b1;
        repeat (12) begin
            wait_ps(pick(1000, 40000));
            wake = ~wake;
        end
        wake = 1'b1;
        @(posedge clk);
        #1;
        rst_n = 1'b1;
        repeat (8) begin
            wait_ps(pick(2000, 30000));
            wake = ~wake;
        end
        wake = 1'b1;
        clocks(60);

        // power-up again with wake high over the whole reset
        pulse_reset(5);
        clocks(60);

        // short drops: between two edges, across one edge, and 1, 3, 4 and 5 clocks
        @(negedge clk);
        #5;
        wake = 1'b0;
        #10;
        wake = 1'b1;
        clocks(4);
        near_edge(1'b0, -0.001);
        near_edge(1'b1, 0.001);
        clocks(60);
        drop(1);
        clocks(60);
        drop(3);
        clocks(60);
        drop(GAP);
        clocks(60);
        drop(GAP + 1);
        clocks(60);

        // drops during the settle time
        drop(2);
        clocks(10);
        drop(GAP);
        clocks(SETTLE - 1);
        drop(1);
        clocks(SETTLE);
        drop(1);
        clocks(60);

        // long drops
        drop(20);
        clocks(60);
        drop(150);
        clocks(60);

        // wake held through reset, asserted with ready high, during settling and in the gap
        pulse_reset(3);
        clocks(20);
        pulse_reset(1);
        clocks(60);
        set_wake(1'b0);
        clocks(3);
        pulse_reset(2);
        wake = 1'b1;
        clocks(60);
        @(negedge clk);
        #7;
        pulse_reset(4);
        clocks(60);

        // back-to-back pulses
        foreach (high_lengths[h]) begin
            foreach (low_lengths[l]) begin
                set_wake(1'b1);
                clocks(high_lengths[h]);
                set_wake(1'b0);
                clocks(low_lengths[l]);
            end
        end
        set_wake(1'b1);
        clocks(60);

        // wake changing near the rising edge, on both sides
        foreach (offsets[o]) begin
            near_edge(1'b0, offsets[o]);
            clocks(pick(1, 6));
            near_edge(1'b1, -offsets[o]);
            clocks(pick(1, 50));
        end
        clocks(60);

        // random: wake held from 1 ps to 60 clocks, with an occasional reset
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            case (pick(0, 9))
                0, 1, 2, 3: wait_ps(pick(1, 31250));
                4, 5, 6:    wait_ps(pick(31250, 6 * 31250));
                default:    wait_ps(pick(6 * 31250, 60 * 31250));
            endcase
            wake = ~wake;
            if (pick(0, 99) == 0) begin
                wait_ps(pick(1, 31250));
                pulse_reset(pick(1, 4));
            end
        end
        wake = 1'b1;
        clocks(60);

        // every kind of event must have happened
        if (compares < 1000)     fail($sformatf("only %0d comparisons", compares));
        if (rises == 0)          fail("en never rose");
        if (rises_at_gap == 0)   fail("en never rose right at the end of the gap");
        if (ready_rises == 0)    fail("ready never rose");
        if (falls_ready == 0)    fail("en never fell with ready high");
        if (falls_settling == 0) fail("en never fell while settling");
        if (resets_ready == 0)   fail("reset never asserted with ready high");

        $display("comparisons %0d, en rises %0d (%0d at the gap), ready rises %0d, falls %0d with ready and %0d settling",
                 compares, rises, rises_at_gap, ready_rises, falls_ready, falls_settling);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG);
        $fatal(1, "simulation still running at %0t", $realtime);
    end

endmodule
