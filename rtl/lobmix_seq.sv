// Range sequencer that moves the channel's gain range only in the gaps between chirps.
module lobmix_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    input  logic chirp_gap,
    output logic range,
    output logic ready
);

    localparam logic [9:0] START_CYCLES = 10'd640;
    localparam logic [9:0] SETTLE_CYCLES = 10'd64;

    logic       rst_meta;
    logic       run_n;           // reset, released on a clock edge
    logic       req_meta;
    logic       req_sync;
    logic       gap_last;
    logic       holding;         // ready has not risen since reset
    logic [9:0] wait_count;      // cycles left before ready may rise

    logic       gap_rise;
    logic       change;
    logic [9:0] wait_next;

    // RESET SYNCHRONISER
    // Reset is asserted at once and released two edges later, so every register leaves
    // reset on the same edge even when rst_n rises close to a clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            run_n <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            run_n <= rst_meta;
        end
    end

    // REQUEST SYNCHRONISER
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
        end else begin
            req_meta <= range_req;
            req_sync <= req_meta;
        end
    end

    // NEXT STATE
    // While holding after reset the range follows the request on every cycle, so a request
    // made during the hold is already in place when the first chirp starts.
    assign gap_rise = chirp_gap && !gap_last;
    assign change = (req_sync != range) && (holding || gap_rise);

    always_comb begin
        wait_next = (wait_count == 10'd0) ? 10'd0 : wait_count - 10'd1;
        if (change && wait_next < SETTLE_CYCLES)
            wait_next = SETTLE_CYCLES;
    end

    // STATE
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            gap_last <= 1'b1;
            holding <= 1'b1;
            wait_count <= START_CYCLES;
            range <= 1'b0;
            ready <= 1'b0;
        end else begin
            gap_last <= chirp_gap;
            wait_count <= wait_next;
            ready <= (wait_next == 10'd0);
            if (change)
                range <= req_sync;
            if (wait_next == 10'd0)
                holding <= 1'b0;
        end
    end

endmodule
