// ============================================================================
// sequencer.sv    power-down, wake-up and auto-zero phase sequencer
// ============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic alive,
    output logic pd_buffer,
    output logic pd_core,
    output logic wake,
    output logic settle,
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
    localparam int ZERO_CYCLES    = 3;
    localparam int ALIVE_CYCLES   = 4;
    localparam int READY_CYCLES   = 8;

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

    // The buffer leaves power-down on the first edge after PD falls and the
    // core on the second, so the buffer's first stage has settled before the
    // core releases vbg. The buffer's enable takes the first flop as it is:
    // a metastable moment there only delays an analog release by a few ns.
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

    assign pd_buffer = reset_meta;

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
    logic       ready_next;

    always_comb begin
        state_next = state;
        count_next = count + 5'd1;

        case (state)
            // The wake zero runs with the start-up's settling loop on ng and
            // ends ALIVE_CYCLES after alive, once the core is near its current.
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
            AMPLIFY:
                if (!alive_sync)
                    state_next = RESTART_GAP;
                else if (count == AMPLIFY_CYCLES - 1)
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

        // READY follows the first amplify phase after a wake by READY_CYCLES,
        // when the loop has taken VREF into its band, and drops with alive.
        ready_next = alive_sync && (ready || (state == AMPLIFY && count == READY_CYCLES - 1));
    end

    // ------------------------------------------------------------------------
    // Switch phases
    // ------------------------------------------------------------------------
    // A switch that opens and one that closes can share a clock edge. The
    // make delay of the control block closes each switch a few nanoseconds
    // after the edge, so every handover still breaks before it makes.

    logic s1_next, s2_next, s3_next, s4_next;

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
            state  <= WAKE_ZERO;
            count  <= 5'd0;
            wake   <= 1'b0;
            settle <= 1'b0;
            s1     <= 1'b0;
            s2     <= 1'b0;
            s3     <= 1'b0;
            s4     <= 1'b0;
            ready  <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            wake   <= state_next == WAKE_ZERO;
            settle <= state_next == WAKE_ZERO || state_next == WAKE_GAP;
            s1     <= s1_next;
            s2     <= s2_next;
            s3     <= s3_next;
            s4     <= s4_next;
            ready  <= ready_next;
        end
    end

endmodule
