// ============================================================================
// tb_bandgap.sv    self-checking sequencer testbench around the model
// ============================================================================

`timescale 1ns/1ps

module tb_bandgap;

    localparam real PERIOD        = 1000.0;
    localparam real VDDA          = 3.3;
    localparam real VDDL          = 1.8;
    localparam real BAND          = 0.005;     // share of the final VREF
    localparam real WAKE_LIMIT    = 20000.0;   // ns from PD release
    localparam real GROUND_LIMIT  = 5e-3;      // V in power-down
    localparam real GROUND_AFTER  = 1000.0;    // ns after PD rises
    localparam int  AMPLIFY_CYCLES = 27;
    localparam int  ZERO_CYCLES    = 3;
    localparam int  PERIOD_CYCLES  = 32;
    localparam int  READY_CYCLES   = 8;
    localparam int  DROP_CYCLES    = 4;        // alive fall to READY low, at most

    localparam logic [3:0] OFF     = 4'b0000;
    localparam logic [3:0] ZERO    = 4'b1100;
    localparam logic [3:0] S2_GAP  = 4'b0100;
    localparam logic [3:0] AMPLIFY = 4'b0011;
    localparam logic [3:0] S3_GAP  = 4'b0010;

    real  vdda = VDDA;
    real  vddl = VDDL;
    real  vss = 0.0;
    real  vref;
    logic clk = 1'b0;
    logic pd = 1'b0;
    logic ready;

    int failures = 0;

    bandgap_model dut (.vdda, .vddl, .vss, .clk, .pd, .vref, .ready);

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Band of VREF
    // ------------------------------------------------------------------------
    // The model's own final value, with the offset of a periodic zero.

    real final_vref;

    function automatic bit in_band(input real value);
        return value > final_vref * (1.0 - BAND) && value < final_vref * (1.0 + BAND);
    endfunction

    // ------------------------------------------------------------------------
    // Continuous checks
    // ------------------------------------------------------------------------

    logic [3:0] phase;
    realtime    pd_rise = 0.0;
    realtime    alive_fall = -1.0e9;
    realtime    release_time = 0.0;
    realtime    last_outside = 0.0;
    bit         waking = 1'b0;
    int         wakes = 0;

    assign phase = {dut.s1, dut.s2, dut.s3, dut.s4};

    always @(negedge dut.alive) alive_fall = $realtime;

    always @(negedge pd) begin
        release_time = $realtime;
        last_outside = $realtime;
        waking       = 1'b1;
    end

    // VREF against READY and power-down, every 10 ns. When the core dies,
    // VREF leaves its band at once and READY follows through the alive
    // synchroniser, so READY may lag by up to DROP_CYCLES.
    always #10 begin
        if (dut.parameters_ready) begin
            if (!in_band(vref))
                last_outside = $realtime;
            if (ready && !in_band(vref) && $realtime - alive_fall > DROP_CYCLES * PERIOD)
                fail($sformatf("READY high with VREF at %.5f V, band %.5f to %.5f V", vref,
                               final_vref * (1.0 - BAND), final_vref * (1.0 + BAND)));
            if (pd && $realtime - pd_rise > GROUND_AFTER && (vref > GROUND_LIMIT || vref < -GROUND_LIMIT))
                fail($sformatf("VREF at %.4f V in power-down", vref));
        end
    end

    // wake time, taken when READY rises after a release
    always @(posedge ready) begin
        if (waking) begin
            wakes++;
            if (last_outside - release_time > WAKE_LIMIT)
                fail($sformatf("wake of %.2f us", (last_outside - release_time) / 1000.0));
            waking = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Phase checks at the falling clock edge
    // ------------------------------------------------------------------------

    logic [3:0] phase_last = OFF;
    int         run_length = 0;
    int         cycle = 0;
    int         amplify_start = -1;
    int         ready_delay = -1;
    bit         periodic = 1'b0;     // past the first amplify of a wake
    int         alive_low = 0;
    int         last_dead = -100;    // last cycle with alive low

    function automatic string name(input logic [3:0] value);
        case (value)
            OFF:     return "off";
            ZERO:    return "zero";
            S2_GAP:  return "s2 gap";
            AMPLIFY: return "amplify";
            S3_GAP:  return "s3 gap";
            default: return $sformatf("%b", value);
        endcase
    endfunction

    function automatic bit allowed(input logic [3:0] from, input logic [3:0] to);
        case ({from, to})
            {OFF,     ZERO},
            {ZERO,    S2_GAP},
            {S2_GAP,  AMPLIFY},
            {S2_GAP,  ZERO},
            {AMPLIFY, S3_GAP},
            {S3_GAP,  ZERO}: return 1'b1;
            default:         return from == to;
        endcase
    endfunction

    always @(negedge clk) begin
        cycle++;
        if (dut.pd_core || dut.wake) begin
            periodic      = 1'b0;
            amplify_start = -1;
        end

        // non-overlap
        if (dut.s1 && dut.s4) fail("S1 and S4 both closed");
        if (dut.s2 && dut.s3) fail("S2 and S3 both closed");
        if (dut.s1 && !dut.s2) fail("S1 closed without S2");
        if (dut.s4 && !dut.s3) fail("S4 closed without S3");
        if (!dut.pd_core && phase_last != OFF && !dut.s2 && !dut.s3) fail("S2 and S3 both open, C_os floats");
        if (dut.pd_core && (phase != OFF || dut.wake || dut.settle || ready))
            fail("outputs active in power-down");
        if (dut.pd_buffer && !dut.pd_core) fail("buffer in power-down with the core running");

        // wake and settle
        if (dut.wake && phase != ZERO) fail($sformatf("wake high in %s", name(phase)));
        if (dut.wake && !dut.settle) fail("wake high without settle");
        if (dut.settle && phase != ZERO && phase != S2_GAP) fail($sformatf("settle high in %s", name(phase)));
        if (dut.settle && periodic) fail("settle high after the first amplify of a wake");

        // alive falling: READY drops, the wake restarts
        alive_low = (dut.alive || dut.pd_core) ? 0 : alive_low + 1;
        if (!dut.alive) last_dead = cycle;
        if (ready && alive_low > DROP_CYCLES) fail($sformatf("READY high %0d cycles after alive fell", alive_low));
        if (!dut.pd_core && alive_low > DROP_CYCLES + 1 && !dut.settle)
            fail($sformatf("no wake %0d cycles after alive fell", alive_low));

        // order and length of the phases
        if (dut.pd_core) begin
            run_length = 0;
        end else if (phase != phase_last) begin
            if (!allowed(phase_last, phase))
                fail($sformatf("%s followed by %s", name(phase_last), name(phase)));
            if ((phase_last == S2_GAP || phase_last == S3_GAP) && run_length != 1)
                fail($sformatf("%s lasted %0d cycles", name(phase_last), run_length));
            if (phase_last == AMPLIFY && periodic && cycle - last_dead > run_length + 3 &&
                run_length != AMPLIFY_CYCLES)
                fail($sformatf("amplify lasted %0d cycles", run_length));
            if (phase_last == ZERO && periodic && !dut.settle && phase == S2_GAP && run_length != ZERO_CYCLES)
                fail($sformatf("zero lasted %0d cycles", run_length));
            if (phase == AMPLIFY) begin
                if (periodic && amplify_start >= 0 && cycle - amplify_start != PERIOD_CYCLES)
                    fail($sformatf("auto-zero period of %0d cycles", cycle - amplify_start));
                if (!periodic)
                    ready_delay = 0;
                amplify_start = cycle;
            end
            if (phase_last == AMPLIFY)
                periodic = dut.alive;
            run_length = 1;
        end else begin
            run_length++;
        end

        // READY eight cycles into the first amplify
        if (ready_delay >= 0) begin
            if (ready && ready_delay < READY_CYCLES) fail($sformatf("READY %0d cycles into the first amplify", ready_delay));
            if (!ready && ready_delay >= READY_CYCLES && dut.alive && phase == AMPLIFY)
                fail($sformatf("READY low %0d cycles into the first amplify", ready_delay));
            ready_delay = (ready || phase != AMPLIFY) ? -1 : ready_delay + 1;
        end

        phase_last = dut.pd_core ? OFF : phase;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic wait_ready(input string when);
        fork : waiting
            begin
                @(posedge ready);
                disable waiting;
            end
            begin
                #(WAKE_LIMIT + 20 * PERIOD);
                fail($sformatf("%s: READY never rose", when));
                disable waiting;
            end
        join
    endtask

    // PD released between edges
    task automatic release_pd;
        @(posedge clk);
        #(PERIOD * 0.3);
        pd = 1'b0;
    endtask

    // PD raised partway into a cycle, then checked
    task automatic raise_pd(input string when, input real share);
        #(PERIOD * share);
        pd_rise = $realtime;
        pd = 1'b1;
        #1;
        if (ready !== 1'b0 || dut.pd_core !== 1'b1 || dut.pd_buffer !== 1'b1 || phase !== OFF)
            fail($sformatf("PD in %s: READY=%b pd_core=%b pd_buffer=%b s=%b", when, ready, dut.pd_core,
                           dut.pd_buffer, phase));
        #(GROUND_AFTER + 2 * PERIOD);
    endtask

    // the core taken into its dead band for a while, as a disturbance would
    task automatic kill_core(input string when, input real duration);
        force dut.vbg = 0.0;
        #(duration);
        release dut.vbg;
        wait_ready(when);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-6, 3, " us", 0);
        #5 pd = 1'b1;
        pd_rise = $realtime;
        wait (dut.parameters_ready);
        final_vref = dut.vref_core(dut.offset_zero) + dut.buffer_offset;
        $display("final VREF %.5f V, band %.5f to %.5f V", final_vref, final_vref * (1.0 - BAND),
                 final_vref * (1.0 + BAND));

        // power-down held, then the first wake and steady auto-zero
        #(5 * PERIOD);
        release_pd();
        wait_ready("first wake");
        $display("first wake: READY %.2f us after release", ($realtime - release_time) / 1000.0);
        #(100 * PERIOD);

        // PD in every phase of the sequence
        raise_pd("steady amplify", 0.4);
        release_pd();
        @(negedge dut.pd_buffer);
        raise_pd("buffer release", 0.2);
        release_pd();
        @(negedge dut.pd_core);
        raise_pd("core release", 0.6);
        release_pd();
        wait (dut.wake);
        #(3 * PERIOD);
        raise_pd("wake zero", 0.5);
        release_pd();
        wait (dut.settle && !dut.wake);
        raise_pd("wake gap", 0.3);
        release_pd();
        wait (phase == AMPLIFY);
        #(3 * PERIOD);
        raise_pd("first amplify", 0.7);
        release_pd();
        wait_ready("wake before PD in amplify gap");
        wait (phase == S3_GAP);
        raise_pd("amplify gap", 0.5);
        release_pd();
        wait_ready("wake before PD in zero");
        wait (phase == ZERO && !dut.wake);
        #(PERIOD);
        raise_pd("zero", 0.2);
        release_pd();
        wait_ready("wake before PD in zero gap");
        wait (phase == S2_GAP && !dut.settle);
        raise_pd("zero gap", 0.6);
        release_pd();
        wait_ready("wake after every PD");

        // alive falling while running, in amplify and in zero
        #(40 * PERIOD);
        wait (phase == AMPLIFY && dut.control.count == 10);
        kill_core("core dead in amplify", 3 * PERIOD);
        #(40 * PERIOD);
        wait (phase == ZERO && !dut.wake);
        kill_core("core dead in zero", 5 * PERIOD);
        #(60 * PERIOD);

        if (wakes < 5)
            fail($sformatf("only %0d wakes reached READY", wakes));
        $display("wakes = %0d", wakes);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, for a design that never reaches an awaited phase
    initial begin
        #(PERIOD * 3000);
        fail("watchdog: a case never finished");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
