// Self-checking testbench of lobmix_seq against its cycle model.
`timescale 1ns / 1ps

module lobmix_seq_tb;

    localparam real PERIOD = 20.0;          // 50 MHz
    localparam real GAP_CHANGE = 2.0;       // chirp_gap moves this long after a rising edge
    localparam real EDGE_GUARD = 1.0;       // range_req never moves closer than this to a rising edge
    localparam integer RANDOM_CYCLES = 40000;
    localparam integer READY_LIMIT = 3000;   // cycles a wait for ready may take before it fails

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic range_req = 1'b0;
    logic chirp_gap = 1'b1;
    logic range, ready;
    logic model_range, model_ready;

    integer failures = 0;
    integer checks = 0;
    integer guard_misses = 0;
    logic   checking = 1'b0;
    string  case_name = "none";
    realtime last_rise = 0.0;
    integer seed;
    integer seeds [0:3] = '{11, 257, 4099, 65537};

    lobmix_seq dut (
        .clk(clk), .rst_n(rst_n), .range_req(range_req), .chirp_gap(chirp_gap),
        .range(range), .ready(ready)
    );

    lobmix_seq_model model (
        .clk(clk), .rst_n(rst_n), .range_req(range_req), .chirp_gap(chirp_gap),
        .range(model_range), .ready(model_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // COMPARISON
    task automatic compare(input string when);
        checks = checks + 1;
        if (range !== model_range || ready !== model_ready) begin
            failures = failures + 1;
            $display("FAIL %s at %t, %s: range %b ready %b, model range %b ready %b",
                     case_name, $realtime, when, range, ready, model_range, model_ready);
        end
    endtask

    always @(negedge clk)
        if (checking)
            compare("cycle");

    // COVERAGE
    integer range_changes = 0;
    integer hold_changes = 0;
    logic   range_before = 1'b0;
    logic   ready_seen = 1'b0;

    always @(negedge clk) begin
        if (checking && range !== range_before) begin
            range_changes = range_changes + 1;
            if (!ready_seen)
                hold_changes = hold_changes + 1;
        end
        if (rst_n !== 1'b1)
            ready_seen = 1'b0;
        else if (ready === 1'b1)
            ready_seen = 1'b1;
        range_before = range;
    end

    task automatic expect_outputs(input logic want_range, input logic want_ready, input string what);
        checks = checks + 1;
        if (range !== want_range || ready !== want_ready) begin
            failures = failures + 1;
            $display("FAIL %s at %t, %s: range %b ready %b, expected range %b ready %b",
                     case_name, $realtime, what, range, ready, want_range, want_ready);
        end
    endtask

    // STIMULUS GUARD
    // The model samples range_req at the clock edge, which is exact only for requests placed
    // clear of that edge. Every request is placed at least EDGE_GUARD away, and this checks it.
    always @(posedge clk)
        last_rise = $realtime;

    always @(range_req)
        if ($realtime - last_rise < EDGE_GUARD || last_rise + PERIOD - $realtime < EDGE_GUARD) begin
            guard_misses = guard_misses + 1;
            $display("FAIL %s at %t: range_req moved within %0.1f ns of a clock edge",
                     case_name, $realtime, EDGE_GUARD);
        end

    // SYSTEM ACTIONS
    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // Set chirp_gap shortly after the next rising edge, as a register in the system would.
    task automatic set_gap(input logic value);
        @(posedge clk);
        #(GAP_CHANGE) chirp_gap = value;
    endtask

    // Move range_req at a fraction of the current cycle, counted from its rising edge.
    task automatic request(input logic value, input real fraction);
        @(posedge clk);
        #(fraction * PERIOD) range_req = value;
    endtask

    task automatic wait_ready;
        integer waited;
        waited = 0;
        while (ready !== 1'b1 && waited < READY_LIMIT) begin
            waited = waited + 1;
            @(posedge clk);
        end
        if (ready !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s at %t: ready did not rise within %0d cycles", case_name, $realtime, READY_LIMIT);
        end
    endtask

    // Cycles ready stays low, counted from the next falling edge
    task automatic count_low(output integer low);
        low = 0;
        @(negedge clk);
        while (ready !== 1'b1 && low < READY_LIMIT) begin
            low = low + 1;
            @(negedge clk);
        end
        if (ready !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s at %t: ready did not rise within %0d cycles", case_name, $realtime, READY_LIMIT);
        end
    endtask

    task automatic gap(input integer count);
        set_gap(1'b1);
        cycles(count - 1);
    endtask

    // The system starts a chirp only while ready is high.
    task automatic chirp(input integer count);
        wait_ready();
        set_gap(1'b0);
        cycles(count - 1);
    endtask

    task automatic power_up(input logic value, input integer hold);
        checking = 1'b0;
        @(posedge clk);
        #(3.3) rst_n = 1'bx;
        range_req = value;
        #(0.5) rst_n = 1'b0;
        #(0.5) checking = 1'b1;
        compare("reset asserted");
        cycles(hold);
        #(7.0) rst_n = 1'b1;
    endtask

    // DIRECTED CASES
    task automatic directed;
        integer low;

        case_name = "power-up with range_req at 0";
        power_up(1'b0, 5);
        cycles(700);
        expect_outputs(1'b0, 1'b1, "after the hold");

        case_name = "power-up with range_req at 1";
        power_up(1'b1, 5);
        cycles(600);
        expect_outputs(1'b1, 1'b0, "during the hold");
        cycles(100);
        expect_outputs(1'b1, 1'b1, "after the hold");

        case_name = "request during a chirp";
        gap(80);
        chirp(50);
        request(1'b0, 0.3);
        cycles(100);
        expect_outputs(1'b1, 1'b1, "pending through the chirp");
        set_gap(1'b1);
        @(posedge clk);
        count_low(low);
        if (low != 64) begin
            failures = failures + 1;
            $display("FAIL %s: ready low for %0d cycles after the change", case_name, low);
        end
        expect_outputs(1'b0, 1'b1, "after the change");
        cycles(20);

        case_name = "request during a gap";
        request(1'b1, 0.6);
        cycles(30);
        expect_outputs(1'b0, 1'b1, "waits through the gap");
        chirp(100);
        expect_outputs(1'b0, 1'b1, "waits through the chirp");
        set_gap(1'b1);
        cycles(10);
        expect_outputs(1'b1, 1'b0, "applied at the next gap");
        cycles(60);

        case_name = "request on the last cycle of a gap";
        chirp(60);
        gap(66);
        request(1'b0, 0.5);
        chirp(40);
        expect_outputs(1'b1, 1'b1, "not applied in the gap it arrived in");
        set_gap(1'b1);
        cycles(10);
        expect_outputs(1'b0, 1'b0, "applied at the next gap");
        cycles(60);
        chirp(30);

        case_name = "request just ahead of a gap";
        chirp(20);
        request(1'b1, 0.4);
        cycles(3);
        gap(80);

        case_name = "request toggled back before the gap";
        chirp(40);
        request(1'b0, 0.7);
        cycles(4);
        request(1'b1, 0.2);
        cycles(10);
        gap(80);
        expect_outputs(1'b1, 1'b1, "no change");

        case_name = "request toggled back across a rising gap";
        chirp(40);
        request(1'b0, 0.45);
        gap(2);
        request(1'b1, 0.35);
        cycles(80);
        chirp(40);
        gap(70);

        case_name = "reset during a gap";
        chirp(30);
        set_gap(1'b1);
        cycles(20);
        #(5.5) rst_n = 1'b0;
        #(0.5) compare("reset asserted");
        cycles(3);
        #(7.0) rst_n = 1'b1;
        cycles(80);
        set_gap(1'b0);
        cycles(100);
        set_gap(1'b1);
        cycles(600);
        expect_outputs(1'b1, 1'b1, "after the hold");
        chirp(40);

        case_name = "request during the hold";
        power_up(1'b0, 3);
        cycles(200);
        request(1'b1, 0.55);
        cycles(300);
        expect_outputs(1'b1, 1'b0, "follows during the hold");
        cycles(200);
        expect_outputs(1'b1, 1'b1, "first chirp in the requested range");
        chirp(50);

        case_name = "request late in the hold";
        power_up(1'b1, 3);
        cycles(620);
        request(1'b0, 0.25);
        cycles(30);
        expect_outputs(1'b0, 1'b0, "ready waits 64 cycles after the change");
        cycles(60);
        expect_outputs(1'b0, 1'b1, "ready after the settle time");
        chirp(50);

        case_name = "request toggled back during the hold";
        power_up(1'b0, 3);
        cycles(100);
        request(1'b1, 0.8);
        cycles(20);
        request(1'b0, 0.15);
        cycles(600);
        expect_outputs(1'b0, 1'b1, "back in the original range");

        case_name = "gap held through the hold";
        gap(10);
        power_up(1'b1, 4);
        chirp_gap = 1'b1;
        cycles(700);
        request(1'b0, 0.5);
        cycles(200);
        expect_outputs(1'b1, 1'b1, "waits for a rising gap");
        chirp(30);
        gap(70);
        expect_outputs(1'b0, 1'b1, "applied at the rising gap");

        case_name = "second change within the settle time";
        chirp(40);
        request(1'b1, 0.4);
        cycles(5);
        set_gap(1'b1);
        request(1'b0, 0.6);
        cycles(10);
        expect_outputs(1'b1, 1'b0, "first change");
        set_gap(1'b0);
        cycles(5);
        set_gap(1'b1);
        @(posedge clk);
        count_low(low);
        if (low != 64) begin
            failures = failures + 1;
            $display("FAIL %s: ready low for %0d cycles after the second change", case_name, low);
        end
        expect_outputs(1'b0, 1'b1, "after the second change");
        cycles(20);

        // Edge 642 after release is the one where ready rises, working cycle 640
        case_name = "request on the last cycle of the hold";
        set_gap(1'b0);
        power_up(1'b0, 3);
        cycles(638);
        request(1'b1, 0.5);     // reaches the logic at edge 642
        cycles(30);
        expect_outputs(1'b1, 1'b0, "applied in the hold");
        cycles(40);
        expect_outputs(1'b1, 1'b1, "ready after the settle time");

        case_name = "request on the first cycle after the hold";
        set_gap(1'b0);
        power_up(1'b0, 3);
        cycles(639);
        request(1'b1, 0.5);     // reaches the logic at edge 643
        cycles(4);
        expect_outputs(1'b0, 1'b1, "not applied without a rising gap");
        cycles(100);
        expect_outputs(1'b0, 1'b1, "pending through the chirp");
        set_gap(1'b1);
        cycles(10);
        expect_outputs(1'b1, 1'b0, "applied at the next gap");
        cycles(60);
        chirp(30);
    endtask

    // RANDOM SEQUENCES
    // range_req moves at random times and is placed at a random fraction of the cycle,
    // never within EDGE_GUARD of a rising edge.
    logic toggling = 1'b0;

    task automatic random_request;
        integer wait_cycles;
        real fraction;
        wait_cycles = 1 + ($unsigned($random(seed)) % 400);
        if ($unsigned($random(seed)) % 4 == 0)
            wait_cycles = 1 + ($unsigned($random(seed)) % 8);
        fraction = (EDGE_GUARD + 0.1 + ($unsigned($random(seed)) % 1000) / 1000.0 * (PERIOD - 2.0 * EDGE_GUARD - 0.2)) / PERIOD;
        cycles(wait_cycles - 1);
        request(~range_req, fraction);
    endtask

    always begin
        wait (toggling);
        random_request();
    end

    task automatic random_run(input integer run_seed);
        integer start;
        integer gap_cycles;
        integer chirp_cycles;
        integer reset_at;
        seed = run_seed;
        $sformat(case_name, "random seed %0d", run_seed);
        power_up($random(seed) & 1, 2 + ($unsigned($random(seed)) % 10));
        chirp_gap = $random(seed) & 1;
        reset_at = 5000 + ($unsigned($random(seed)) % 20000);
        start = $time;
        toggling = 1'b1;
        while (($time - start) / PERIOD < RANDOM_CYCLES) begin
            gap_cycles = 66 + ($unsigned($random(seed)) % 140);
            chirp_cycles = 1 + ($unsigned($random(seed)) % 500);
            gap(gap_cycles);
            if (reset_at > 0 && ($time - start) / PERIOD > reset_at) begin
                #(4.5) rst_n = 1'b0;
                #(1.0) compare("reset asserted");
                cycles(1 + ($unsigned($random(seed)) % 5));
                #(6.5) rst_n = 1'b1;
                reset_at = 0;
            end
            chirp(chirp_cycles);
        end
        toggling = 1'b0;
        cycles(2);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        directed();
        for (int i = 0; i < 4; i++)
            random_run(seeds[i]);
        checking = 1'b0;
        failures = failures + guard_misses;
        $display("checks = %0d", checks);
        $display("range_changes = %0d", range_changes);
        $display("hold_changes = %0d", hold_changes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
