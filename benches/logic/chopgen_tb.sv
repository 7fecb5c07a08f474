// chopgen logic testbench

`timescale 1ns / 10ps

module chopgen_tb;

    localparam real Period = 100_000.0;
    localparam real Half = Period / 2.0;
    localparam int HoldPeriods = 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [4:0] trim = 5'd16;

    wire       p1, p1b, p2, p2b, q1, q1b, q2, q2b, rs, rsb;
    wire [4:0] tr, trb;

    chopgen dut (
        .clk(clk), .rst_n(rst_n), .trim(trim),
        .p1(p1), .p1b(p1b), .p2(p2), .p2b(p2b),
        .q1(q1), .q1b(q1b), .q2(q2), .q2b(q2b),
        .rs(rs), .rsb(rsb), .tr(tr), .trb(trb)
    );

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;
    bit chopping = 1'b0;
    realtime release_time = -1.0;
    realtime last_clk_fall = -1.0;
    realtime rs_fall_time = -1.0;
    realtime first_phase_time = -1.0;
    logic [19:0] unknown_seen = '0;
    string names[20] = '{"p1", "p1b", "p2", "p2b", "q1", "q1b", "q2", "q2b", "rs", "rsb",
                         "tr[4]", "tr[3]", "tr[2]", "tr[1]", "tr[0]",
                         "trb[4]", "trb[3]", "trb[2]", "trb[1]", "trb[0]"};

    function automatic logic [19:0] outputs();
        return {p1, p1b, p2, p2b, q1, q1b, q2, q2b, rs, rsb, tr, trb};
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("chopgen_tb: FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    task automatic report();
        $display("reset_unknown = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("chopgen_tb: done");
    endtask

    // Run the chopper clock at 10 kHz
    always #(Half) clk = ~clk;

    always @(negedge clk) last_clk_fall = $realtime;

    // Check non-overlap on every edge of a phase line
    always @(p1 or p2)
        if (p1 === 1'b1 && p2 === 1'b1)
            fail("p1 and p2 both high");

    always @(q1 or q2)
        if (q1 === 1'b1 && q2 === 1'b1)
            fail("q1 and q2 both high");

    // Stop a zero-delay ring
    // The kit's gate models have no delay, so a loop through the phase gates
    // can toggle forever without time advancing. The lines are forced low to
    // break the loop, because vvp finishes only at the end of a time step.
    int changes = 0;
    realtime change_time = -1.0;

    always @(p1 or p2 or q1 or q2) begin
        if ($realtime != change_time) begin
            change_time = $realtime;
            changes = 0;
        end
        changes++;
        if (changes == 100) begin
            fail("the phase lines toggle 100 times in one time step");
            force p1 = 1'b0;
            force p2 = 1'b0;
            force q1 = 1'b0;
            force q2 = 1'b0;
            report();
            $finish;
        end
    end

    // Check the first phase after each release
    always @(posedge p1 or posedge p2) begin
        if (release_time >= 0.0 && first_phase_time < 0.0) begin
            first_phase_time = $realtime;
            if (p2 === 1'b1)
                fail("chopping started with phase 2");
            if (rs_fall_time < 0.0)
                fail("a phase rose while rs was high");
            else if (last_clk_fall < rs_fall_time || last_clk_fall != $realtime)
                fail("chopping did not start at the first clk falling edge after rs fell");
        end
    end

    // Time the fall of rs against the release
    always @(negedge rs) begin
        if (release_time >= 0.0 && rs_fall_time < 0.0) begin
            rs_fall_time = $realtime;
            if (rs_fall_time - release_time < HoldPeriods * Period)
                fail($sformatf("rs fell %0.3f us after the release, under four periods",
                               (rs_fall_time - release_time) / 1000.0));
            if (rs_fall_time - release_time > (HoldPeriods + 1) * Period)
                fail($sformatf("rs fell %0.3f us after the release, over five periods",
                               (rs_fall_time - release_time) / 1000.0));
        end
    end

    // Sample every output away from the clk edges
    task automatic check_levels();
        logic [19:0] levels;
        levels = outputs();

        if (reset_seen) begin
            for (int i = 0; i < 20; i++)
                if ($isunknown(levels[i]) && !unknown_seen[i]) begin
                    unknown_seen[i] = 1'b1;
                    unknown_outputs++;
                    $display("chopgen_tb: %s unknown at %0.3f us", names[19 - i],
                             $realtime / 1000.0);
                end
        end
        if ($isunknown(levels))
            return;

        if (p1b !== ~p1 || p2b !== ~p2 || q1b !== ~q1 || q2b !== ~q2 || rsb !== ~rs)
            fail("a complement differs from the inverse of its line");
        if (q1 !== p1 || q2 !== p2)
            fail("q1 and q2 do not follow p1 and p2");
        if (tr !== trim || trb !== ~trim)
            fail($sformatf("trim %05b gives tr %05b and trb %05b", trim, tr, trb));

        if (!rst_n || (release_time >= 0.0 && $realtime - release_time < HoldPeriods * Period)) begin
            if (p1 || p2 || q1 || q2 || !rs || rsb)
                fail("outputs left the reset state within four periods of the release");
        end else if (chopping && rs_fall_time >= 0.0 && first_phase_time >= 0.0) begin
            if (rs)
                fail("rs high while chopping");
            if (p1 !== ~clk || p2 !== clk)
                fail("p1 and p2 do not follow the clk phases");
        end
    endtask

    // Start off the clk edges, so no sample races an edge
    initial begin
        #1234;
        forever begin
            check_levels();
            #(Period / 20.0);
        end
    end

    // Check a hold from one release
    task automatic release_at(input realtime offset, input int periods);
        @(negedge clk);
        #(offset);
        rst_n = 1'b1;
        release_time = $realtime;
        rs_fall_time = -1.0;
        first_phase_time = -1.0;
        chopping = 1'b1;
        $display("chopgen_tb: rst_n released %0.3f us after a clk falling edge", offset / 1000.0);
        repeat (periods) @(posedge clk);
        #(Period / 4.0);
        if (rs_fall_time < 0.0)
            fail("rs never fell");
        if (first_phase_time < 0.0)
            fail("chopping never started");
    endtask

    task automatic assert_reset();
        #(Period / 7.0);
        rst_n = 1'b0;
        chopping = 1'b0;
        release_time = -1.0;
        #1;
        if (p1 || p2 || q1 || q2 || !rs || rsb)
            fail("outputs did not return to reset 1 ns after rst_n fell");
        #(2.0 * Period);
    endtask

    // Drive the trim codes
    task automatic sweep_trim();
        logic [4:0] codes[6] = '{5'd0, 5'd31, 5'd16, 5'b10110, 5'b01001, 5'd15};
        foreach (codes[i]) begin
            trim = codes[i];
            #(Period / 3.0);
            check_levels();
        end
    endtask

    initial begin
        // Assert rst_n from power-up
        // rst_n starts unknown, so its fall is an edge that the flops see.
        $display("chopgen_tb: reset from power-up");
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        #(3.0 * Period);

        // Release rst_n at several clk phases
        release_at(Period / 4.0, 8);
        sweep_trim();
        assert_reset();
        release_at(Half + 1.0, 8);
        assert_reset();
        release_at(Half - 1.0, 8);
        assert_reset();
        release_at(1.0, 8);
        sweep_trim();

        report();
        $finish;
    end

endmodule
