// Cycle model of the range sequencer's rules, for the self-checking testbench.
module lobmix_seq_model (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    input  logic chirp_gap,
    output logic range,
    output logic ready
);

    localparam integer START_CYCLES = 640;
    localparam integer SETTLE_CYCLES = 64;
    localparam integer RESET_EDGES = 2;   // edges from rst_n release to the first working cycle
    localparam integer SYNC_EDGES = 2;    // cycles a request sample takes to reach the logic

    integer edges;          // rising edges since rst_n was released
    integer cycle;          // working cycles since reset
    integer last_change;    // cycle of the last range change
    logic   samples [0:SYNC_EDGES];
    logic   request;
    logic   gap_before;
    logic   holding;

    initial begin
        range = 1'bx;
        ready = 1'bx;
    end

    // RESET
    always @(negedge rst_n) begin
        edges = 0;
        cycle = 0;
        last_change = -SETTLE_CYCLES;
        range = 1'b0;
        ready = 1'b0;
        holding = 1'b1;
        gap_before = 1'b1;
    end

    // WORKING CYCLE
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            if (edges > RESET_EDGES) begin
                cycle = cycle + 1;
                samples[cycle % (SYNC_EDGES + 1)] = range_req;

                // The request seen now was sampled SYNC_EDGES cycles ago, and reads 0 before that.
                if (cycle > SYNC_EDGES)
                    request = samples[(cycle - SYNC_EDGES) % (SYNC_EDGES + 1)];
                else
                    request = 1'b0;

                if (holding) begin
                    if (request !== range) begin
                        range = request;
                        last_change = cycle;
                    end
                    ready = (cycle >= START_CYCLES) && (cycle - last_change >= SETTLE_CYCLES);
                    if (ready)
                        holding = 1'b0;
                end else if (chirp_gap && !gap_before && request !== range) begin
                    range = request;
                    last_change = cycle;
                    ready = 1'b0;
                end else begin
                    ready = (cycle - last_change >= SETTLE_CYCLES);
                end

                gap_before = chirp_gap;
            end
        end
    end

endmodule
