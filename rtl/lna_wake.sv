// Wake sequencer for the LNA. A synchronised wake raises en, and ready follows a fixed
// number of clocks later, once the core current has settled. Dropping wake drops en and
// ready on the same edge, and en then stays low for at least GAP_CYCLES clocks so that the
// startup timer in the analog core resets before the next wake.
module lna_wake #(
    parameter int unsigned GAP_CYCLES   = 4,   // 125 ns at 32 MHz
    parameter int unsigned READY_CYCLES = 40   // 1.25 us at 32 MHz
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic en,
    output logic ready
);

    localparam int unsigned GAP_WIDTH   = $clog2(GAP_CYCLES + 1);
    localparam int unsigned READY_WIDTH = $clog2(READY_CYCLES + 1);

    // reset synchroniser
    // Reset is asserted at once and released on a clock edge, so the release meets recovery
    // and removal whatever the edge of rst_n.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_n = reset_sync[1];

    // wake synchroniser
    logic [1:0] wake_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wake_sync <= '0;
        end else begin
            wake_sync <= {wake_sync[0], wake};
        end
    end

    // gap and settle counters
    // The gap counter starts at one on the edge that drops en, so en can rise again on the
    // GAP_CYCLES-th edge after it fell. It also runs out of reset, which counts as a drop.
    logic [GAP_WIDTH-1:0]   gap_count;
    logic [READY_WIDTH-1:0] settle_count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en           <= 1'b0;
            ready        <= 1'b0;
            gap_count    <= '0;
            settle_count <= '0;
        end else if (en) begin
            if (!wake_sync[1]) begin
                en        <= 1'b0;
                ready     <= 1'b0;
                gap_count <= GAP_WIDTH'(1);
            end else if (settle_count != READY_WIDTH'(READY_CYCLES)) begin
                settle_count <= settle_count + 1'b1;
                ready        <= (settle_count == READY_WIDTH'(READY_CYCLES - 1));
            end
        end else begin
            if (gap_count != GAP_WIDTH'(GAP_CYCLES)) begin
                gap_count <= gap_count + 1'b1;
            end
            if (wake_sync[1] && gap_count == GAP_WIDTH'(GAP_CYCLES)) begin
                en           <= 1'b1;
                settle_count <= '0;
            end
        end
    end

endmodule
