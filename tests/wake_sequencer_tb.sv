// Wake-up sequencer bench

`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam realtime PERIOD = 62.5;
    localparam int BIAS = 4;
    localparam int FAST = 8;
    localparam int SETTLE = 24;
    localparam int START = 3;
    localparam int READY_EDGE = START + BIAS + FAST + SETTLE;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic bias_en;
    logic fast;
    logic ready;

    int passed = 0;
    int failed = 0;
    int gated_toggles = 0;
    int gated_rises = 0;
    int output_changes = 0;

    wake_sequencer dut (
        .clk(clk),
        .en(en),
        .bias_en(bias_en),
        .fast(fast),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count every edge of the clock that reaches the flops
    always @(dut.clock) begin
        gated_toggles++;
        if (dut.clock === 1'b1)
            gated_rises++;
    end

    always @(bias_en or fast or ready)
        output_changes++;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, message);
        end
    endtask

    function automatic logic [2:0] expected(input int edge_count);
        if (edge_count < START)
            return 3'b000;
        if (edge_count < START + BIAS)
            return 3'b100;
        if (edge_count < START + BIAS + FAST)
            return 3'b110;
        if (edge_count < READY_EDGE)
            return 3'b100;
        return 3'b101;
    endfunction

    function automatic int unknown_outputs();
        return int'($isunknown(bias_en)) + int'($isunknown(fast)) + int'($isunknown(ready));
    endfunction

    // Raise en at an offset after a reference edge and follow every cycle to ready
    task automatic wake(input realtime offset);
        realtime raised;
        realtime ready_at;
        int changes;
        int mismatches;
        @(posedge clk);
        #(offset);
        en = 1'b1;
        raised = $realtime;
        changes = output_changes;
        mismatches = 0;
        ready_at = 0;
        $display("wake: en rises %0.1f ns after a reference edge", offset);
        for (int edge_count = 1; edge_count <= READY_EDGE + 4; edge_count++) begin
            @(posedge clk);
            #5;
            if ({bias_en, fast, ready} !== expected(edge_count)) begin
                mismatches++;
                $display("FAIL at %t: edge %0d gives bias_en %b fast %b ready %b, expected %b",
                         $realtime, edge_count, bias_en, fast, ready, expected(edge_count));
            end
            if (ready === 1'b1 && ready_at == 0)
                ready_at = $realtime - 5;
        end
        check(mismatches == 0, "outputs follow the state table at every cycle");
        check(output_changes - changes == 4, $sformatf("outputs change 4 times, not %0d", output_changes - changes));
        check(ready_at - raised > (READY_EDGE - 1) * PERIOD && ready_at - raised <= READY_EDGE * PERIOD,
              $sformatf("ready %0.2f cycles after the release", (ready_at - raised) / PERIOD));
        $display("wake: ready %0.2f cycles after the release", (ready_at - raised) / PERIOD);
    endtask

    // Drop en at an offset after a reference edge and watch the flop clock stay still
    task automatic power_down(input realtime offset);
        realtime fallen;
        int toggles;
        int rises;
        @(posedge clk);
        #(offset);
        en = 1'b0;
        fallen = $realtime;
        rises = gated_rises;
        $display("power-down: en falls %0.1f ns after a reference edge", offset);
        #10;
        check(bias_en === 1'b0 && fast === 1'b0 && ready === 1'b0,
              $sformatf("outputs are 0 within 10 ns of en falling (%b%b%b)", bias_en, fast, ready));
        #(PERIOD - 10);
        check(dut.clock === 1'b0, "flop clock is low one cycle after en falls");
        check(gated_rises == rises, "flop clock has no rising edge after en falls");
        toggles = gated_toggles;
        repeat (40) begin
            @(posedge clk);
            #1;
            if (unknown_outputs() != 0 || {bias_en, fast, ready} != 3'b000) begin
                check(1'b0, "outputs stay 0 in OFF");
                break;
            end
        end
        check(gated_toggles == toggles,
              $sformatf("flop clock toggles %0d times over 40 reference cycles in OFF", gated_toggles - toggles));
        $display("power-down: %0d flop clock toggles over 40 reference cycles in OFF", gated_toggles - toggles);
    endtask

    initial begin
        int unknown;

        $timeformat(-9, 1, " ns", 12);

        // Pull en low from the unknown start with the reference running and count unknown outputs
        $display("reset: en low from the unknown start with the reference running");
        unknown = 0;
        #10;
        en = 1'b0;
        #10;
        repeat (8) begin
            unknown += unknown_outputs();
            @(negedge clk);
            unknown += unknown_outputs();
        end
        check(unknown == 0, $sformatf("%0d unknown outputs with en low", unknown));
        check({bias_en, fast, ready} === 3'b000, "outputs are 0 with en low");
        $display("reset: %0d unknown outputs", unknown);

        // Wake and power down at several clock phases
        wake(5.0);
        power_down(5.0);
        wake(40.0);
        power_down(40.0);
        wake(61.0);
        power_down(31.0);
        wake(50.0);
        power_down(12.0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #100us;
        $display("FAIL: bench timed out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
