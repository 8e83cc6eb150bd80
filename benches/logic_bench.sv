// Sequencer logic bench

`timescale 1ns/1ps

module logic_bench;

    localparam realtime PERIOD = 62.5;
    localparam int BIAS = 4;
    localparam int FAST = 8;
    localparam int SETTLE = 24;
    localparam int START = 3;
    localparam int READY_EDGE = START + BIAS + FAST + SETTLE;
    localparam int PRINTED = 40;
    localparam int TOGGLES = 3000;
    localparam int BINS = 25;
    localparam int READY_HOLD = 200;
    localparam realtime PULSE = 5.0;

    // Analog side at tt, times in ns
    // vvar steps from 0 V to vraw, about 1.0 V, when bias_en rises. The tuning figures at tt, 1.7162 GHz at 0.2 V
    // and 1.7988 GHz at 1.4 V (islecolpittsvco, Results), give 68.8 MHz/V, so the carrier starts 3.9% off.
    localparam real FREQUENCY_STEP = 0.039;
    // vvar behind its filter, 646 kohm and 14.7 pF, and with the fast-charge switches closed, 2.35 kohm and 16.1 pF
    // (the bias cell's varactor filter)
    localparam real VVAR_TAU = 9500.0;
    localparam real VVAR_FAST_TAU = 38.0;
    // Tail gate behind 214 kohm (the bias cell's tail gate filter resistor) and 12.7 pF (the tail mirror's four
    // 1.8 pF MIMs and 5.5 pF of sink gates). The fast-phase value is set so that the model gives the wake bench's
    // amplitude error of 0.050% at tt (islecolpittsvco, Results).
    localparam real TAIL_TAU = 2718.0;
    localparam real TAIL_FAST_TAU = 86.0;
    // Wake bench at tt (islecolpittsvco, Results): ready 2.425 us after en, frequency error under 0.0001%
    localparam realtime RECORDED_READY = 2425.0;
    localparam real RECORDED_ERROR = 1e-6;
    localparam real FREQUENCY_LIMIT = 1e-3;
    localparam real AMPLITUDE_LIMIT = 0.02;

    logic clk = 1'b0;
    logic en;
    logic held_en;
    logic bias_en;
    logic fast;
    logic ready;
    logic held_bias_en;
    logic held_fast;
    logic held_ready;

    int failures = 0;
    int unknown_outputs = 0;
    int printed = 0;
    bit judging = 1'b0;
    int output_changes = 0;
    int clock_rises = 0;
    int clock_toggles = 0;
    int ready_clock_rises = 0;
    int ready_episodes = 0;
    int held_rises = 0;
    bit ready_clock_failed = 1'b0;
    realtime slowest_clear = 0;
    int drops[5] = '{0, 0, 0, 0, 0};
    int rise_bins[BINS];
    int fall_bins[BINS];
    int readies = 0;
    int seed = 17;
    logic [2:0] forced_code;

    real frequency_error = FREQUENCY_STEP;
    real tail_residual = 1.0;
    realtime model_time = 0;
    logic model_bias_en = 1'b0;
    logic model_fast = 1'b0;
    realtime en_rose = 0;
    realtime last_change = 0;

    wake_sequencer dut (
        .clk(clk),
        .en(en),
        .bias_en(bias_en),
        .fast(fast),
        .ready(ready)
    );

    wake_sequencer held (
        .clk(clk),
        .en(held_en),
        .bias_en(held_bias_en),
        .fast(held_fast),
        .ready(held_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (printed < PRINTED)
            $display("FAIL at %t: %s", $realtime, message);
        else if (printed == PRINTED)
            $display("FAIL: further failures are counted and not printed");
        printed++;
    endtask

    // Table of the states
    function automatic logic [2:0] row(input logic [2:0] code);
        case (code)
            3'd0: return 3'b000;
            3'd1: return 3'b100;
            3'd2: return 3'b110;
            3'd3: return 3'b100;
            3'd4: return 3'b101;
            default: return 3'bxxx;
        endcase
    endfunction

    function automatic logic [9:0] main_flops();
        return {dut.release_sync, dut.count, dut.state};
    endfunction

    function automatic logic [9:0] held_flops();
        return {held.release_sync, held.count, held.state};
    endfunction

    function automatic int count_set(input logic [9:0] flops);
        int total = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            total += int'(flops[bit_index] !== 1'b0);
        return total;
    endfunction

    function automatic string output_name(input int bit_index);
        return bit_index == 2 ? "bias_en" : bit_index == 1 ? "fast" : "ready";
    endfunction

    function automatic int phase_bin(input realtime at);
        return int'($floor((at - PERIOD / 2) / PERIOD * BINS)) % BINS;
    endfunction

    // Judge cleared outputs, counting an unknown one either as a failure or as an unknown output
    task automatic judge_outputs(input logic [2:0] outputs, input bit unknown_counts, input string where);
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if ($isunknown(outputs[bit_index]) && unknown_counts) begin
                unknown_outputs++;
                $display("UNKNOWN at %t: %s, %s", $realtime, where, output_name(bit_index));
            end else if (outputs[bit_index] !== 1'b0) begin
                fail($sformatf("%s, %s is %b", where, output_name(bit_index), outputs[bit_index]));
            end
        end
    endtask

    // Step the model over the time since its last step, with the levels that held over it
    task automatic advance_model();
        realtime span;
        span = $realtime - model_time;
        if (model_bias_en === 1'b1) begin
            frequency_error *= $exp(-span / (model_fast === 1'b1 ? VVAR_FAST_TAU : VVAR_TAU));
            tail_residual *= $exp(-span / (model_fast === 1'b1 ? TAIL_FAST_TAU : TAIL_TAU));
        end else begin
            frequency_error = FREQUENCY_STEP;
            tail_residual = 1.0;
        end
        model_time = $realtime;
    endtask

    always @(bias_en or fast) begin
        advance_model();
        model_bias_en = bias_en;
        model_fast = fast;
    end

    // Judge the modelled carrier at every rise of ready
    always @(posedge ready) begin
        advance_model();
        readies++;
        if (judging) begin
            if (frequency_error > FREQUENCY_LIMIT)
                fail($sformatf("ready rises with the modelled frequency %.4f%% off", 100 * frequency_error));
            if (tail_residual > AMPLITUDE_LIMIT)
                fail($sformatf("ready rises with the modelled amplitude %.2f%% short", 100 * tail_residual));
        end
    end

    always @(dut.state or bias_en or fast or ready)
        last_change = $realtime;

    always @(bias_en or fast or ready)
        output_changes++;

    // Keep every state in the table, with outputs on their state's row, once state and outputs are still
    initial begin
        forever begin
            @(dut.state or bias_en or fast or ready);
            do
                #0.2;
            while ($realtime - last_change < 0.2);
            if (judging) begin
                if ($isunknown(dut.state) || dut.state > 3'd4)
                    fail($sformatf("state %b is outside the table", dut.state));
                else if ({bias_en, fast, ready} !== row(dut.state))
                    fail($sformatf("state %0d drives bias_en %b fast %b ready %b", dut.state, bias_en, fast, ready));
            end
        end
    end

    always @(posedge dut.clock)
        clock_rises++;

    // Keep the flop clock still in READY
    // ready is read before the edge that clocks it, so the edge that enters READY is not counted.
    always @(posedge ready) begin
        ready_episodes++;
        ready_clock_failed = 1'b0;
    end

    always @(posedge dut.clock)
        if (judging && ready === 1'b1) begin
            ready_clock_rises++;
            if (!ready_clock_failed)
                fail("the flop clock rises in READY");
            ready_clock_failed = 1'b1;
        end

    // Expect ready within a wake's length of every rise of en that holds
    // This catches a gate left shut with the state short of READY, which would leave the sequencer stuck.
    always @(posedge en)
        if (judging) begin
            fork
                begin
                    #(READY_EDGE * PERIOD + 10.0);
                    held_rises++;
                    if (ready !== 1'b1)
                        fail($sformatf("en has been high for %0d cycles and ready is %b", READY_EDGE, ready));
                end
                @(negedge en);
            join_any
            disable fork;
        end

    always @(dut.clock)
        clock_toggles++;

    // Clear everything within one reference period of every fall of en
    always @(negedge en) begin
        realtime fallen;
        int rises;
        if (judging) begin
            fallen = $realtime;
            rises = clock_rises;
            fall_bins[phase_bin(fallen)]++;
            if (!$isunknown(dut.state) && dut.state <= 3'd4)
                drops[dut.state]++;
            fork
                #(PERIOD);
                @(posedge en);
                begin
                    wait ({bias_en, fast, ready} === 3'b000);
                    if ($realtime - fallen > slowest_clear)
                        slowest_clear = $realtime - fallen;
                    if ($realtime - fallen > 10.0)
                        fail($sformatf("outputs clear %.3f ns after en fell, not at once", $realtime - fallen));
                    #(PERIOD);
                end
            join_any
            disable fork;
            judge_outputs({bias_en, fast, ready}, 1'b0, $sformatf("en fell %.3f ns before", $realtime - fallen));
            if (count_set(main_flops()) != 0)
                fail($sformatf("en fell %.3f ns before and the flops read %b", $realtime - fallen, main_flops()));
            if (clock_rises != rises)
                fail("the flop clock rose after en fell");
            if (en === 1'b0 && dut.clock !== 1'b0)
                fail("the flop clock is not low one reference period after en fell");
        end
    end

    always @(posedge en) begin
        en_rose = $realtime;
        if (judging)
            rise_bins[phase_bin(en_rose)]++;
    end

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

    // Raise en at an offset after a reference edge and follow every cycle to ready, then hold READY
    // With a pulse, en falls from READY for that long just before it rises, while the clock gate is shut.
    task automatic wake(input realtime offset, input realtime pulse = 0);
        int changes;
        int bias_edge;
        int fast_edge;
        int fast_end;
        int ready_edge;
        realtime ready_at;
        real later_error;
        logic [2:0] last;
        logic [2:0] now;
        int toggles;
        string start;
        @(posedge clk);
        if (pulse > 0) begin
            #(offset >= pulse ? offset - pulse : PERIOD + offset - pulse);
            en = 1'b0;
            #(pulse);
        end else begin
            #(offset);
        end
        en = 1'b1;
        changes = output_changes;
        bias_edge = 0;
        fast_edge = 0;
        fast_end = 0;
        ready_edge = 0;
        ready_at = 0;
        last = {bias_en, fast, ready};
        for (int edge_count = 1; edge_count <= READY_EDGE + 4; edge_count++) begin
            @(posedge clk);
            #5;
            now = {bias_en, fast, ready};
            if (now !== expected(edge_count))
                fail($sformatf("edge %0d gives bias_en %b fast %b ready %b, not %b", edge_count, bias_en, fast, ready,
                               expected(edge_count)));
            if (now[2] === 1'b1 && last[2] !== 1'b1)
                bias_edge = edge_count;
            if (now[1] === 1'b1 && last[1] !== 1'b1)
                fast_edge = edge_count;
            if (now[1] !== 1'b1 && last[1] === 1'b1)
                fast_end = edge_count;
            if (now[0] === 1'b1 && last[0] !== 1'b1) begin
                ready_edge = edge_count;
                ready_at = $realtime - 5;
                advance_model();
                later_error = frequency_error * (1 - $exp(-1000.0 / VVAR_TAU));
            end
            last = now;
        end

        // Check each phase's length and the wake against the wake bench's record
        if (bias_edge != START)
            fail($sformatf("bias_en rises at edge %0d after en, not %0d", bias_edge, START));
        if (fast_edge - bias_edge != BIAS)
            fail($sformatf("the bias phase lasts %0d cycles", fast_edge - bias_edge));
        if (fast_end - fast_edge != FAST)
            fail($sformatf("the fast phase lasts %0d cycles", fast_end - fast_edge));
        if (ready_edge - fast_end != SETTLE)
            fail($sformatf("the settle phase lasts %0d cycles", ready_edge - fast_end));
        if (output_changes - changes != 4)
            fail($sformatf("outputs change %0d times during a wake, not 4", output_changes - changes));
        if (ready_at - en_rose <= (READY_EDGE - 1) * PERIOD || ready_at - en_rose > READY_EDGE * PERIOD)
            fail($sformatf("ready %.2f cycles after en", (ready_at - en_rose) / PERIOD));
        if (ready_at == 0 || ready_at - en_rose < RECORDED_READY - PERIOD || ready_at - en_rose > RECORDED_READY + PERIOD)
            fail($sformatf("ready %.1f ns after en, against the recorded %.1f ns", ready_at - en_rose, RECORDED_READY));
        if (ready_edge != 0 && later_error > RECORDED_ERROR)
            fail($sformatf("the modelled error against 1 us later is %.2e%%", 100 * later_error));

        // Hold READY with the flop clock still
        toggles = clock_toggles;
        repeat (READY_HOLD)
            @(posedge clk);
        #5;
        if (clock_toggles != toggles)
            fail($sformatf("the flop clock toggles %0d times over %0d reference cycles in READY", clock_toggles - toggles,
                           READY_HOLD));
        if ({bias_en, fast, ready} !== 3'b101 || dut.state !== 3'd4)
            fail($sformatf("READY gives way to state %b, bias_en %b fast %b ready %b with en high", dut.state, bias_en,
                           fast, ready));
        if (pulse > 0)
            start = $sformatf("from READY through %.1f ns of en low", pulse);
        else
            start = "from OFF";
        $display("wake at %5.2f ns %0s: bias %0d, fast %0d, settle %0d cycles, ready %.1f ns after en, carrier %.1e%% off, clock toggles %0d times over %0d cycles of READY",
                 offset, start, fast_edge - bias_edge, fast_end - fast_edge, ready_edge - fast_end, ready_at - en_rose,
                 100 * later_error / (1 - $exp(-1000.0 / VVAR_TAU)), clock_toggles - toggles, READY_HOLD);
    endtask

    // Drop en at an offset after a reference edge and keep the flops unclocked
    task automatic power_down(input realtime offset, input int cycles);
        int rises;
        int toggles;
        @(posedge clk);
        #(offset);
        en = 1'b0;
        rises = clock_rises;
        #(PERIOD);
        toggles = clock_toggles;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if ({bias_en, fast, ready} !== 3'b000) begin
                fail("outputs leave 0 with en low");
                break;
            end
        end
        if (clock_rises != rises)
            fail($sformatf("the flop clock rose %0d times with en low", clock_rises - rises));
        if (clock_toggles != toggles)
            fail($sformatf("the flop clock toggles %0d times over %0d reference cycles in OFF", clock_toggles - toggles,
                           cycles));
    endtask

    // Drop en once in each cycle of a wake, at a given offset
    task automatic drop_in_every_cycle(input realtime offset);
        for (int edge_count = 1; edge_count <= READY_EDGE + 2; edge_count++) begin
            @(posedge clk);
            #((edge_count * 7.3) - PERIOD * $floor(edge_count * 7.3 / PERIOD) + 0.05);
            en = 1'b1;
            repeat (edge_count)
                @(posedge clk);
            #(offset);
            en = 1'b0;
            #(PERIOD * (1 + edge_count % 3));
        end
    endtask

    // Put an unused code in the state flops and watch it return to OFF, then wake again
    // The clock stands still in READY, so the gate netlist holds the code on the state flops' outputs over one edge,
    // and those flops then hold what that edge clocked in. Bit 2 of the state is the ready flop there, which is high
    // in READY as every unused code needs. The RTL's state is a variable, which keeps a forced value after its
    // release, so it takes the code between edges.
    task automatic unused_code(input logic [2:0] code);
        int edges;
        judging = 1'b0;
        forced_code = code;
        @(negedge clk);
`ifdef GATES
        if (code[0]) force dut.state[0] = 1'b1; else force dut.state[0] = 1'b0;
        if (code[1]) force dut.state[1] = 1'b1; else force dut.state[1] = 1'b0;
        #0.1;
        if (dut.state !== code)
            fail($sformatf("state %b could not be set to %b", dut.state, code));
        @(posedge clk);
        #5;
        release dut.state[0];
        release dut.state[1];
`else
        if (code[0]) force dut.state[0] = 1'b1; else force dut.state[0] = 1'b0;
        if (code[1]) force dut.state[1] = 1'b1; else force dut.state[1] = 1'b0;
        if (code[2]) force dut.state[2] = 1'b1; else force dut.state[2] = 1'b0;
        #0.1;
        release dut.state[0];
        release dut.state[1];
        release dut.state[2];
        if (dut.state !== code)
            fail($sformatf("state %b could not be set to %b", dut.state, code));
`endif
        @(negedge clk);
        if (dut.state !== 3'd0 || {bias_en, fast, ready} !== 3'b000)
            fail($sformatf("unused code %b goes to state %b with outputs %b", code, dut.state, {bias_en, fast, ready}));
        judging = 1'b1;
        edges = 0;
        while (ready !== 1'b1 && edges < READY_EDGE + 4) begin
            @(negedge clk);
            edges++;
        end
        if (edges != BIAS + FAST + SETTLE + 1)
            fail($sformatf("the wake after unused code %b takes %0d cycles", code, edges));
        $display("unused code %b: OFF one edge later, ready %0d edges after that", code, edges);
    endtask

    initial begin
        realtime offsets[$];
        realtime length;
        int empty;

        $timeformat(-9, 3, " ns", 14);

        // Pull en low from X everywhere and count outputs still unknown one reference period later
        #10;
        en = 1'b0;
        #(PERIOD);
        judge_outputs({bias_en, fast, ready}, 1'b1, "one reference period after en fell from X");
        if (count_set(main_flops()) != 0)
            fail($sformatf("one reference period after en fell from X the flops read %b", main_flops()));
        repeat (8) begin
            @(negedge clk);
            if ({bias_en, fast, ready} !== 3'b000 || count_set(main_flops()) != 0)
                fail("the sequencer leaves its cleared state with en low");
        end
        $display("reset: en low from X, %0d unknown outputs after one reference period", unknown_outputs);
        judging = 1'b1;

        // Wake and power down with en at many phases of the reference
        for (int step = 0; step < BINS; step++)
            offsets.push_back(0.05 + step * PERIOD / BINS);
        offsets.push_back(0.01);
        offsets.push_back(0.3);
        offsets.push_back(31.1);
        offsets.push_back(31.24);
        offsets.push_back(31.26);
        offsets.push_back(31.4);
        offsets.push_back(62.2);
        offsets.push_back(62.49);
        foreach (offsets[index]) begin
            wake(offsets[index]);
            wake(offsets[(index * 11 + 5) % offsets.size()], PULSE);
            power_down(offsets[(index * 7 + 3) % offsets.size()], index == 0 ? 40 : 3);
        end

        // Drop en in every cycle of the wake, near both edges and between them
        foreach (offsets[index])
            drop_in_every_cycle(offsets[index]);
        $display("clears: outputs at 0 within %.3f ns of en falling, at the latest", slowest_clear);
        $display("drops: %0d in OFF, %0d in BIAS, %0d in FAST, %0d in SETTLE, %0d in READY",
                 drops[0], drops[1], drops[2], drops[3], drops[4]);
        foreach (drops[state])
            if (drops[state] == 0)
                fail($sformatf("en never fell in state %0d", state));

        // Toggle en at random phases
        // Hold each level 5 ns or more, twice the reset pulse that the kit's flop needs at its slowest input edge.
        for (int toggle = 0; toggle < TOGGLES; toggle++) begin
            case ($unsigned($random(seed)) % 4)
                0: length = 5.0 + ($unsigned($random(seed)) % 200000) / 1000.0;
                1: length = 5.0 + ($unsigned($random(seed)) % 1000000) / 1000.0;
                2: length = 5.0 + ($unsigned($random(seed)) % 2500000) / 1000.0;
                default: length = 2300.0 + ($unsigned($random(seed)) % 1500000) / 1000.0;
            endcase
            #(length);
            en = ~en;
        end
        #(PERIOD * 2);
        en = 1'b1;
        #(PERIOD * (READY_EDGE + 2));
        empty = 0;
        for (int bin = 0; bin < BINS; bin++)
            empty += int'(rise_bins[bin] == 0) + int'(fall_bins[bin] == 0);
        if (empty != 0)
            fail($sformatf("%0d of %0d phase bins of en saw no edge", empty, 2 * BINS));
        $display("toggles: %0d edges of en, every %.1f ns phase bin hit %0s, ready rose %0d times",
                 TOGGLES, PERIOD / BINS, empty == 0 ? "by both edges" : "not always", readies);
        $display("ready: %0d rises of en held for a wake, and the flop clock rose %0d times in %0d spells of READY",
                 held_rises, ready_clock_rises, ready_episodes);

        // Return each unused state code to OFF
        unused_code(3'd5);
        unused_code(3'd6);
        unused_code(3'd7);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Start the second instance from X with en high, then clear it with one en low
    // An output still unknown after that en low counts as an unknown output, and any other flop unknown or set
    // counts as a failure.
    initial begin
        held_en = 1'b1;
        #(PERIOD * (READY_EDGE + 9));
        $display("held: en high from X for %0d cycles, bias_en %b fast %b ready %b state %b, not judged",
                 READY_EDGE + 9, held_bias_en, held_fast, held_ready, held.state);
        #3.3;
        held_en = 1'b0;
        #(PERIOD);
        judge_outputs({held_bias_en, held_fast, held_ready}, 1'b1, "one reference period after en fell from X and high");
        if (count_set(held_flops()) != 0)
            fail($sformatf("one en low from X and high leaves the flops at %b", held_flops()));
        $display("held: one en low leaves the flops at %b and the outputs at %b",
                 held_flops(), {held_bias_en, held_fast, held_ready});
    end

    // Stop a hung run without a result
    initial begin
        #20ms;
        $display("logic_bench: timed out");
        $finish;
    end

endmodule
