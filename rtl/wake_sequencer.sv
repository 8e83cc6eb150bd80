// Wake-up sequencer

`timescale 1ns/1ps

module wake_sequencer #(
    parameter int BIAS = 4,
    parameter int FAST = 8,
    parameter int SETTLE = 24
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic fast,
    output logic ready
);

    localparam int LONGEST = SETTLE > FAST ? (SETTLE > BIAS ? SETTLE : BIAS) : (FAST > BIAS ? FAST : BIAS);
    localparam int WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        OFF,
        BIAS_PHASE,
        FAST_PHASE,
        SETTLE_PHASE,
        READY_PHASE
    } state_t;

    logic clock;
    logic clock_enable;
    logic clear_n;
    logic [1:0] release_sync;
    logic run_n;
    state_t state;
    state_t next_state;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next_count;

    // Gate the reference clock with en, and stop it in READY
    // Only en leaves READY, and its fall clears the state at once, which opens the gate again for the next rise of en.
    // The gate shuts only while the state and ready both read READY, so an unused code or a flop that disagrees
    // still sees the next edge.
    assign clock_enable = en && !(state == READY_PHASE && ready);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(clock_enable),
        .GCLK(clock)
    );

    // Clear everything at once when en falls
    // There is no power-on reset, since one that watches the supply would draw current in power-down. en must be low while vdd ramps.
    assign clear_n = en;

    // Synchronise the release only
    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // Step through the phases
    always_comb begin
        next_state = state;
        next_count = count + 1'b1;
        case (state)
            OFF: begin
                next_state = BIAS_PHASE;
                next_count = '0;
            end
            BIAS_PHASE:
                if (count == WIDTH'(BIAS - 1)) begin
                    next_state = FAST_PHASE;
                    next_count = '0;
                end
            FAST_PHASE:
                if (count == WIDTH'(FAST - 1)) begin
                    next_state = SETTLE_PHASE;
                    next_count = '0;
                end
            SETTLE_PHASE:
                if (count == WIDTH'(SETTLE - 1)) begin
                    next_state = READY_PHASE;
                    next_count = '0;
                end
            READY_PHASE:
                next_count = '0;

            // Return an unused code to OFF, which then restarts the wake-up
            default: begin
                next_state = OFF;
                next_count = '0;
            end
        endcase
    end

    // Register the state and drive every output from its own flop
    always_ff @(posedge clock or negedge run_n) begin
        if (!run_n) begin
            state <= OFF;
            count <= '0;
            bias_en <= 1'b0;
            fast <= 1'b0;
            ready <= 1'b0;
        end else begin
            state <= next_state;
            count <= next_count;
            bias_en <= next_state != OFF;
            fast <= next_state == FAST_PHASE;
            ready <= next_state == READY_PHASE;
        end
    end

endmodule
