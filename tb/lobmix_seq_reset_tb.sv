// Reset test of lobmix_seq: no output may be unknown once reset has been asserted.
`timescale 1ns / 1ps

module lobmix_seq_reset_tb;

    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'bx;
    logic range_req = 1'bx;
    logic chirp_gap = 1'bx;
    logic range, ready;

    logic   armed = 1'b0;
    integer unknown = 0;
    integer checks = 0;
    string  case_name = "none";

    lobmix_seq dut (
        .clk(clk), .rst_n(rst_n), .range_req(range_req), .chirp_gap(chirp_gap),
        .range(range), .ready(ready)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // CHECKS
    task automatic check(input string when);
        checks = checks + 1;
        if ((^{range, ready}) === 1'bx) begin
            unknown = unknown + 1;
            $display("FAIL %s at %t, %s: range %b ready %b", case_name, $realtime, when, range, ready);
        end
    endtask

    always @(negedge clk)
        if (armed)
            check("cycle");

    // Catch an unknown value that comes and goes between two samples.
    always @(range or ready)
        if (armed)
            #0 check("output event");

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic assert_reset;
        rst_n = 1'b0;
        #(0.1) armed = 1'b1;
        check("reset asserted");
    endtask

    // SYSTEM ACTIVITY AFTER RESET
    task automatic run(input integer count);
        integer i;
        for (i = 0; i < count; i++) begin
            @(posedge clk);
            if (i % 97 == 13)
                #(7.3) range_req = ~range_req;
            if (i % 150 == 0)
                #(2.0) chirp_gap = ~chirp_gap;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        case_name = "power-up with unknown inputs";
        #(53.7) assert_reset();
        cycles(10);
        #(5.0) range_req = 1'b1;
        chirp_gap = 1'b1;
        cycles(2);
        #(6.1) rst_n = 1'b1;
        run(800);

        case_name = "reset with the clock stopped";
        @(negedge clk);
        clock_on = 1'b0;
        armed = 1'b0;
        #(3.0) rst_n = 1'bx;
        range_req = 1'bx;
        chirp_gap = 1'bx;
        #(3.0) assert_reset();
        #(50.0) check("clock stopped");
        range_req = 1'b0;
        chirp_gap = 1'b0;
        clock_on = 1'b1;
        cycles(3);
        #(4.4) rst_n = 1'b1;
        run(800);

        case_name = "reset during operation with unknown inputs";
        #(1.7) range_req = 1'bx;
        chirp_gap = 1'bx;
        #(2.2) assert_reset();
        cycles(4);
        #(3.0) range_req = 1'b1;
        chirp_gap = 1'b0;
        cycles(1);
        #(5.0) rst_n = 1'b1;
        run(800);

        armed = 1'b0;
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
