// ============================================================================
// sequencer.sv    power-down, wake-up and auto-zero phase sequencer
// ============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic alive,
    output logic pd_core,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic s4,
    output logic ready
);

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam int AMPLIFY_CYCLES = 27;
    localparam int SETTLE_CYCLES  = 8;
    localparam int ZERO_CYCLES    = 3;
    localparam int ALIVE_CYCLES   = 2;
    localparam int READY_CYCLES   = 20;

    typedef enum logic [2:0] {
        WAKE_ZERO,
        WAKE_GAP,
        AMPLIFY,
        AMPLIFY_GAP,
        ZERO,
        ZERO_GAP,
        RESTART_GAP
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic reset_meta;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            reset_meta <= 1'b1;
            pd_core    <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            pd_core    <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Alive synchroniser
    // ------------------------------------------------------------------------

    logic alive_meta, alive_sync;

    always_ff @(posedge clk or posedge pd_core) begin
        if (pd_core) begin
            alive_meta <= 1'b0;
            alive_sync <= 1'b0;
        end else begin
            alive_meta <= alive;
            alive_sync <= alive_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Phase state
    // ------------------------------------------------------------------------

    state_t     state, state_next;
    logic [4:0] count, count_next;
    logic [4:0] wake_count;
    logic       started, started_next;
    logic       settling, settling_next;
    logic       s1_next, s2_next, s3_next, s4_next;

    always_comb begin
        state_next = state;
        count_next = count + 5'd1;

        case (state)
            WAKE_ZERO: begin
                count_next = alive_sync ? count + 5'd1 : 5'd0;
                if (alive_sync && count == ALIVE_CYCLES - 1)
                    state_next = WAKE_GAP;
            end
            WAKE_GAP:
                if (alive_sync)
                    state_next = AMPLIFY;
                else
                    state_next = WAKE_ZERO;
            // The first amplify after a wake zero is cut short and followed
            // by a zero taken with the loop settled, because the wake zero
            // stores A where start-up left it and is off by a few mV.
            AMPLIFY:
                if (!alive_sync)
                    state_next = RESTART_GAP;
                else if (count == (settling ? SETTLE_CYCLES : AMPLIFY_CYCLES) - 1)
                    state_next = AMPLIFY_GAP;
            AMPLIFY_GAP:
                if (alive_sync)
                    state_next = ZERO;
                else
                    state_next = WAKE_ZERO;
            ZERO:
                if (!alive_sync)
                    state_next = WAKE_ZERO;
                else if (count == ZERO_CYCLES - 1)
                    state_next = ZERO_GAP;
            RESTART_GAP:
                state_next = WAKE_ZERO;
            ZERO_GAP:
                if (alive_sync)
                    state_next = AMPLIFY;
                else
                    state_next = WAKE_ZERO;
            default:
                state_next = WAKE_ZERO;
        endcase

        if (state_next != state)
            count_next = 5'd0;

        started_next  = alive_sync && (started || state_next == AMPLIFY);
        settling_next = state_next == AMPLIFY && (state == WAKE_GAP || settling);
    end

    // Outputs are registered from the next state. s2 opening and s3 closing
    // share one edge, as do s3 opening and s1, s2 closing, so those handovers
    // rely on the level shifters turning on more slowly than they turn off.
    always_comb begin
        s1_next = 1'b0;
        s2_next = 1'b0;
        s3_next = 1'b0;
        s4_next = 1'b0;
        case (state_next)
            WAKE_ZERO, ZERO:          begin s1_next = 1'b1; s2_next = 1'b1; end
            WAKE_GAP, ZERO_GAP:       s2_next = 1'b1;
            AMPLIFY:                  begin s3_next = 1'b1; s4_next = 1'b1; end
            AMPLIFY_GAP, RESTART_GAP: s3_next = 1'b1;
            default:                  ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers and outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or posedge pd_core) begin
        if (pd_core) begin
            state      <= WAKE_ZERO;
            count      <= 5'd0;
            wake_count <= 5'd0;
            started    <= 1'b0;
            settling   <= 1'b0;
            s1         <= 1'b0;
            s2         <= 1'b0;
            s3         <= 1'b0;
            s4         <= 1'b0;
            ready      <= 1'b0;
        end else begin
            state    <= state_next;
            count    <= count_next;
            started  <= started_next;
            settling <= settling_next;
            s1       <= s1_next;
            s2       <= s2_next;
            s3       <= s3_next;
            s4       <= s4_next;

            // The wake count restarts with the wake sequence when alive falls.
            if (!alive_sync && state != WAKE_ZERO)
                wake_count <= 5'd0;
            else if (wake_count != READY_CYCLES - 1)
                wake_count <= wake_count + 5'd1;

            ready <= started_next && wake_count == READY_CYCLES - 1;
        end
    end

endmodule
