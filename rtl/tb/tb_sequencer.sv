// ============================================================================
// tb_sequencer.sv    self-checking testbench of the phase sequencer
// ============================================================================

`timescale 1ns/1ps

module tb_sequencer;

    localparam real PERIOD = 1000.0;

    localparam int ALIVE_CYCLES   = 4;    // synchronised alive ending the wake zero
    localparam int READY_CYCLES   = 8;    // into the first amplify
    localparam int AMPLIFY_CYCLES = 27;
    localparam int ZERO_CYCLES    = 3;
    localparam int PERIOD_CYCLES  = 32;

    localparam logic [3:0] OFF     = 4'b0000;
    localparam logic [3:0] ZERO    = 4'b1100;    // s1, s2
    localparam logic [3:0] S2_GAP  = 4'b0100;    // wake gap, zero gap
    localparam logic [3:0] AMPLIFY = 4'b0011;    // s3, s4
    localparam logic [3:0] S3_GAP  = 4'b0010;    // amplify gap, restart gap

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic alive = 1'b0;
    logic pd_buffer, pd_core, wake, settle, s1, s2, s3, s4, ready;

    int failures = 0;
    int edge_count = 0;

    sequencer dut (.clk, .pd, .alive, .pd_buffer, .pd_core, .wake, .settle, .s1, .s2, .s3, .s4, .ready);

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) edge_count++;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Alive as the sequencer sees it
    // ------------------------------------------------------------------------
    // Two flops, cleared while pd_core is high. alive_q2 before an edge is
    // the alive the sequencer acts on at that edge.

    logic alive_q1, alive_q2;

    always @(posedge clk or posedge pd_core) begin
        if (pd_core) begin
            alive_q1 <= 1'b0;
            alive_q2 <= 1'b0;
        end else begin
            alive_q1 <= alive;
            alive_q2 <= alive_q1;
        end
    end

    // ------------------------------------------------------------------------
    // Cycle checks
    // ------------------------------------------------------------------------
    // Outputs are sampled at the falling clock edge, half a cycle away from
    // every transition. A wake starts with every release and with every edge
    // at which the sequencer sees alive low; it lasts until the next amplify.

    logic [3:0] phase, phase_last;
    int         run_length;
    logic       alive_seen;       // synchronised alive at the last edge
    logic       wake_pending;     // wake not yet followed by an amplify
    logic       wake_zero_last;   // last sample in the wake zero
    logic       first_amplify;    // in the first amplify after a wake
    logic       zero_woke;        // present s1, s2 run held a wake
    int         wake_alive;       // synchronised alive cycles in the wake zero
    int         amplify_start;    // edge of the last amplify start

    assign phase = {s1, s2, s3, s4};

    initial begin
        phase_last     = OFF;
        run_length     = 0;
        alive_seen     = 1'b0;
        wake_pending   = 1'b1;
        wake_zero_last = 1'b0;
        first_amplify  = 1'b0;
        zero_woke      = 1'b0;
        wake_alive     = 0;
        amplify_start  = -1;
    end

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
            {OFF,     ZERO},       // release
            {ZERO,    S2_GAP},     // wake gap, zero gap
            {S2_GAP,  AMPLIFY},
            {S2_GAP,  ZERO},       // alive low in a gap of s2
            {AMPLIFY, S3_GAP},     // amplify gap, restart gap
            {S3_GAP,  ZERO}: return 1'b1;
            default:         return from == to;
        endcase
    endfunction

    always @(negedge clk) begin : cycle
        logic ready_expected;

        // Icarus 13 gets $isunknown of a concatenation wrong, so reduce instead.
        if ((^{pd_buffer, pd_core, phase, wake, settle, ready}) === 1'bx)
            fail($sformatf("unknown output pd_buffer=%b pd_core=%b s=%b wake=%b settle=%b ready=%b",
                           pd_buffer, pd_core, phase, wake, settle, ready));
        if (pd_buffer && !pd_core) fail("buffer in power-down with the core running");
        if (dut.alive_sync !== alive_q2) fail("alive synchroniser is not two flops");

        if (pd_core || !alive_seen) wake_pending = 1'b1;

        // non-overlap
        if (s1 && s4) fail("s1 and s4 both high");
        if (s2 && s3) fail("s2 and s3 both high");
        if (s1 && !s2) fail("s1 high without s2");
        if (s4 && !s3) fail("s4 high without s3");
        if (!pd_core && phase_last != OFF && !s2 && !s3) fail("s2 and s3 both open, C_os floats");
        if (pd_core && (phase != OFF || wake || settle || ready)) fail("outputs active while pd_core is high");
        if (ready && phase != AMPLIFY && phase != S3_GAP && phase != ZERO && phase != S2_GAP)
            fail("ready high with every switch open");

        // order and length of the phases
        if (!pd_core) begin
            if (wake_zero_last) begin
                wake_alive = alive_seen ? wake_alive + 1 : 0;
                if (phase != (wake_alive == ALIVE_CYCLES ? S2_GAP : ZERO))
                    fail($sformatf("wake zero went to %s after %0d synchronised alive cycles",
                                   name(phase), wake_alive));
            end else begin
                wake_alive = 0;
            end
            if (phase_last == S2_GAP && phase != (alive_seen ? AMPLIFY : ZERO))
                fail($sformatf("s2 gap followed by %s with alive %b", name(phase), alive_seen));

            if (phase != phase_last) begin
                if (!allowed(phase_last, phase))
                    fail($sformatf("%s followed by %s", name(phase_last), name(phase)));
                if ((phase_last == S2_GAP || phase_last == S3_GAP) && run_length != 1)
                    fail($sformatf("%s lasted %0d cycles", name(phase_last), run_length));
                if (phase_last == AMPLIFY && !wake_pending && run_length != AMPLIFY_CYCLES)
                    fail($sformatf("%s amplify lasted %0d cycles", first_amplify ? "first" : "periodic",
                                   run_length));
                if (phase_last == ZERO && !zero_woke && run_length != ZERO_CYCLES)
                    fail($sformatf("periodic zero lasted %0d cycles", run_length));
                first_amplify = 1'b0;
                if (phase == AMPLIFY) begin
                    if (!wake_pending && amplify_start >= 0 && edge_count - amplify_start != PERIOD_CYCLES)
                        fail($sformatf("auto-zero period of %0d cycles", edge_count - amplify_start));
                    amplify_start = edge_count;
                    first_amplify = wake_pending;
                    wake_pending  = 1'b0;
                end
                run_length = 1;
                zero_woke  = wake_pending;
            end else begin
                run_length++;
                zero_woke |= wake_pending;
            end
        end else begin
            first_amplify = 1'b0;
            amplify_start = -1;
        end

        // wake, settle: the wake zero and the wake gap, up to the first amplify
        if (wake && !(s1 && s2)) fail($sformatf("wake high in %s", name(phase)));
        if (wake && !wake_pending) fail("wake high after the first amplify of the wake");
        if (!pd_core && !wake && wake_pending && phase == ZERO) fail("wake low in the wake zero");
        if (settle && !(phase == ZERO || phase == S2_GAP)) fail($sformatf("settle high in %s", name(phase)));
        if (settle && !wake_pending) fail("settle high after the first amplify of the wake");
        if (!pd_core && !settle && wake_pending && (phase == ZERO || phase == S2_GAP))
            fail($sformatf("settle low in the wake %s", phase == ZERO ? "zero" : "gap"));
        if (wake && settle !== 1'b1) fail("wake high without settle");

        // ready: READY_CYCLES into the first amplify, until alive falls
        ready_expected = !pd_core && !wake_pending && !(first_amplify && run_length <= READY_CYCLES);
        if (ready && !ready_expected && wake_pending)
            fail("ready high before the first amplify of the wake");
        else if (ready && !ready_expected)
            fail($sformatf("ready high %0d cycles into the first amplify", run_length - 1));
        if (!ready && ready_expected && first_amplify)
            fail($sformatf("ready low %0d cycles into the first amplify", run_length - 1));
        else if (!ready && ready_expected)
            fail($sformatf("ready low in %s with alive steady", name(phase)));

        phase_last     = pd_core ? OFF : phase;
        alive_seen     = alive_q2;
        wake_zero_last = !pd_core && phase == ZERO && wake_pending;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic check_off(input string when);
        if (pd_buffer !== 1'b1 || pd_core !== 1'b1 || phase !== OFF || wake !== 1'b0 || settle !== 1'b0 ||
            ready !== 1'b0)
            fail($sformatf("%s: pd_buffer=%b pd_core=%b s=%b wake=%b settle=%b ready=%b",
                           when, pd_buffer, pd_core, phase, wake, settle, ready));
    endtask

    // outputs after an edge against {s1, s2, s3, s4}, wake, settle, ready
    task automatic expect_outputs(input string when, input string label, input logic [3:0] s,
                                  input logic w, input logic st, input logic r);
        if (phase !== s || wake !== w || settle !== st || ready !== r)
            fail($sformatf("%s, %s: s=%b wake=%b settle=%b ready=%b, expected %b %b %b %b",
                           when, label, phase, wake, settle, ready, s, w, st, r));
    endtask

    // PD released between edges; the buffer wakes on the first edge and the
    // core on the second. Returns the edge on which pd_core fell.
    task automatic release_pd(output int release_edge);
        @(posedge clk);
        #(PERIOD * 0.3);
        pd = 1'b0;
        #(PERIOD * 0.1);
        if (pd_buffer !== 1'b1 || pd_core !== 1'b1) fail("power-down released before an edge");
        wait_edges(1);
        if (pd_buffer !== 1'b0) fail("buffer not released on the first edge after PD");
        if (pd_core !== 1'b1) fail("core released with the buffer");
        if (phase !== OFF || wake !== 1'b0 || settle !== 1'b0) fail("outputs moved on the buffer's release edge");
        wait_edges(1);
        if (pd_core !== 1'b0) fail("pd_core not released on the second edge after PD");
        release_edge = edge_count;
        if (phase !== OFF || wake !== 1'b0 || settle !== 1'b0) fail("outputs moved on the release edge");
        wait_edges(1);
        expect_outputs("release", "wake zero", ZERO, 1'b1, 1'b1, 1'b0);
    endtask

    // Called just after edge a, the first edge to catch alive high in the
    // wake zero. alive_sync is high before edges a+2 to a+5; the wake zero
    // counts 1, 2, 3 on a+2 to a+4 and ends on the fourth synchronised cycle,
    // at a+5, in the wake gap. The first amplify closes s3, s4 at a+6.
    task automatic expect_first_amplify(input string when);
        int alive_edge;
        alive_edge = edge_count;
        expect_outputs(when, "alive caught", ZERO, 1'b1, 1'b1, 1'b0);
        for (int k = 1; k <= ALIVE_CYCLES; k++) begin
            wait_edges(1);
            expect_outputs(when, $sformatf("wake zero at a+%0d", k), ZERO, 1'b1, 1'b1, 1'b0);
        end
        wait_edges(1);
        expect_outputs(when, "wake gap at a+5", S2_GAP, 1'b0, 1'b1, 1'b0);
        wait_edges(1);
        expect_outputs(when, "first amplify at a+6", AMPLIFY, 1'b0, 1'b0, 1'b0);
    endtask

    // Called just after the first amplify started: READY READY_CYCLES later.
    task automatic expect_ready(input string when);
        for (int k = 1; k < READY_CYCLES; k++) begin
            wait_edges(1);
            expect_outputs(when, $sformatf("amplify +%0d", k), AMPLIFY, 1'b0, 1'b0, 1'b0);
        end
        wait_edges(1);
        expect_outputs(when, $sformatf("ready at amplify +%0d", READY_CYCLES), AMPLIFY, 1'b0, 1'b0, 1'b1);
    endtask

    // alive high for `high` sampling edges, then low for `low`
    task automatic pulse_alive(input int high, input int low);
        alive = 1'b1;
        wait_edges(high);
        alive = 1'b0;
        wait_edges(low);
    endtask

    // waits for the start of a periodic zero and returns just after its edge
    task automatic await_periodic_zero;
        do begin
            @(posedge s1);
            #1;
        end while (wake);
    endtask

    // watchdog, for a design that never reaches an awaited phase
    initial begin
        #(PERIOD * 3000);
        fail("watchdog: a case never finished");
        $display("failures = %0d", failures);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int release_edge, alive_edge;

    initial begin
        $timeformat(-6, 3, " us", 0);

        // power-down held
        wait_edges(3);
        check_off("PD held");

        // wake-up, alive 4 us after release
        release_pd(release_edge);
        #(PERIOD * 2.5);
        alive = 1'b1;
        wait_edges(1);
        alive_edge = edge_count;
        expect_first_amplify("wake-up");
        $display("first amplify %0d cycles after release, %0d after alive was caught",
                 edge_count - release_edge, edge_count - alive_edge);
        expect_ready("wake-up");
        $display("ready %0d cycles after release", edge_count - release_edge);

        // steady auto-zero
        wait_edges(100);
        if (ready !== 1'b1) fail("ready fell while alive");

        // alive falls in amplify, caught at f, synchronised at f+1
        wait (phase == AMPLIFY && dut.count == 5);
        #(PERIOD * 0.2);
        alive = 1'b0;
        wait_edges(1);
        expect_outputs("alive fall in amplify", "caught", AMPLIFY, 1'b0, 1'b0, 1'b1);
        wait_edges(1);
        expect_outputs("alive fall in amplify", "synchronised", AMPLIFY, 1'b0, 1'b0, 1'b1);
        wait_edges(1);
        expect_outputs("alive fall in amplify", "restart gap", S3_GAP, 1'b0, 1'b0, 1'b0);
        wait_edges(1);
        expect_outputs("alive fall in amplify", "wake zero", ZERO, 1'b1, 1'b1, 1'b0);
        wait_edges(10);
        expect_outputs("alive fall in amplify", "wake zero held", ZERO, 1'b1, 1'b1, 1'b0);

        // alive returns, ready eight cycles into the first amplify
        #(PERIOD * 0.4);
        alive = 1'b1;
        wait_edges(1);
        expect_first_amplify("restart from amplify");
        expect_ready("restart from amplify");

        // alive falls in the periodic zero: caught at z+1, synchronised at
        // z+2, so the sequencer leaves the zero for the wake zero at z+3
        wait_edges(40);
        await_periodic_zero();
        #(PERIOD * 0.2);
        alive = 1'b0;
        wait_edges(2);
        expect_outputs("alive fall in zero", "zero", ZERO, 1'b0, 1'b0, 1'b1);
        wait_edges(1);
        expect_outputs("alive fall in zero", "wake zero", ZERO, 1'b1, 1'b1, 1'b0);
        wait_edges(5);
        expect_outputs("alive fall in zero", "wake zero held", ZERO, 1'b1, 1'b1, 1'b0);
        alive = 1'b1;
        wait_edges(1);
        expect_first_amplify("restart from zero");
        expect_ready("restart from zero");

        // alive falls one edge later, in the zero gap at z+3; wake zero at z+4
        wait_edges(40);
        await_periodic_zero();
        wait_edges(1);
        #(PERIOD * 0.2);
        alive = 1'b0;
        wait_edges(1);
        expect_outputs("alive fall in zero gap", "zero", ZERO, 1'b0, 1'b0, 1'b1);
        wait_edges(1);
        expect_outputs("alive fall in zero gap", "zero gap", S2_GAP, 1'b0, 1'b0, 1'b1);
        wait_edges(1);
        expect_outputs("alive fall in zero gap", "wake zero", ZERO, 1'b1, 1'b1, 1'b0);
        wait_edges(3);
        alive = 1'b1;
        wait_edges(1);
        expect_first_amplify("restart from zero gap");
        expect_ready("restart from zero gap");

        // alive falls late in amplify, synchronised in the amplify gap
        wait (phase == AMPLIFY && dut.count == AMPLIFY_CYCLES - 2);
        #(PERIOD * 0.2);
        alive = 1'b0;
        wait_edges(1);
        expect_outputs("alive fall in amplify gap", "amplify", AMPLIFY, 1'b0, 1'b0, 1'b1);
        wait_edges(1);
        expect_outputs("alive fall in amplify gap", "amplify gap", S3_GAP, 1'b0, 1'b0, 1'b1);
        wait_edges(1);
        expect_outputs("alive fall in amplify gap", "wake zero", ZERO, 1'b1, 1'b1, 1'b0);
        wait_edges(3);
        alive = 1'b1;
        wait_edges(1);
        expect_first_amplify("restart from amplify gap");
        expect_ready("restart from amplify gap");

        // alive falls in the first amplify before ready: caught at a+7,
        // restart gap at a+9, ready never rises
        wait_edges(20);
        alive = 1'b0;
        wait_edges(3);
        alive = 1'b1;
        wait_edges(1);
        expect_first_amplify("alive fall before ready");
        #(PERIOD * 0.2);
        alive = 1'b0;
        wait_edges(2);
        expect_outputs("alive fall before ready", "amplify", AMPLIFY, 1'b0, 1'b0, 1'b0);
        wait_edges(1);
        expect_outputs("alive fall before ready", "restart gap", S3_GAP, 1'b0, 1'b0, 1'b0);
        wait_edges(1);
        expect_outputs("alive fall before ready", "wake zero", ZERO, 1'b1, 1'b1, 1'b0);
        wait_edges(4);
        alive = 1'b1;
        wait_edges(1);
        expect_first_amplify("restart before ready");
        expect_ready("restart before ready");

        // PD in the middle of a period, between edges
        wait_edges(50);
        wait (phase == AMPLIFY && dut.count == 13);
        #(PERIOD * 0.35);
        pd = 1'b1;
        #1;
        check_off("1 ns after PD");
        wait_edges(3);
        check_off("PD held");

        // PD during the gap before zero
        release_pd(release_edge);
        wait_edges(30);
        wait (phase == S3_GAP);
        #(PERIOD * 0.6);
        pd = 1'b1;
        #1;
        check_off("1 ns after PD in a gap");

        // PD in the wake zero, alive low
        alive = 1'b0;
        release_pd(release_edge);
        wait_edges(5);
        #(PERIOD * 0.4);
        pd = 1'b1;
        #1;
        check_off("1 ns after PD in the wake zero");

        // alive high through power-down: caught at the first edge after the
        // release edge r, so the first amplify comes at r+7
        alive = 1'b1;
        release_pd(release_edge);
        expect_first_amplify("alive high at release");
        if (edge_count != release_edge + 7)
            fail($sformatf("first amplify %0d edges after release, expected 7", edge_count - release_edge));
        expect_ready("alive high at release");

        // PD just after an edge in amplify, then in the wake gap
        pd = 1'b1;
        #1;
        check_off("1 ns after PD in amplify");
        release_pd(release_edge);
        wait (phase == S2_GAP && settle);
        #(PERIOD * 0.5);
        pd = 1'b1;
        #1;
        check_off("1 ns after PD in the wake gap");

        // Slow supply ramp: alive toggles in the wake zero, high for fewer than
        // ALIVE_CYCLES synchronised cycles each time, for longer than the old
        // 20-cycle wake count. READY must stay low and the wake zero must hold.
        // A pulse caught at n edges gives n synchronised cycles; with n = 3 the
        // wake zero counts 1, 2, 3 and starts again from 0 when alive falls.
        alive = 1'b0;
        release_pd(release_edge);
        wait_edges(2);
        pulse_alive(3, 2);
        pulse_alive(1, 4);
        pulse_alive(2, 1);
        pulse_alive(3, 1);
        pulse_alive(1, 1);
        pulse_alive(3, 5);
        pulse_alive(2, 3);
        pulse_alive(3, 2);
        expect_outputs("alive toggling", "wake zero held", ZERO, 1'b1, 1'b1, 1'b0);
        $display("wake zero held %0d cycles with alive toggling", edge_count - release_edge);

        // alive for exactly ALIVE_CYCLES: the wake gap at a+5 sees alive low
        // (it fell at a+4) and goes back to the wake zero at a+6
        alive = 1'b1;
        wait_edges(ALIVE_CYCLES);
        alive = 1'b0;
        wait_edges(2);
        expect_outputs("alive for four cycles", "wake gap", S2_GAP, 1'b0, 1'b1, 1'b0);
        wait_edges(1);
        expect_outputs("alive for four cycles", "back to wake zero", ZERO, 1'b1, 1'b1, 1'b0);
        wait_edges(3);
        expect_outputs("alive for four cycles", "wake zero held", ZERO, 1'b1, 1'b1, 1'b0);

        // last alive rise, caught at a: alive_sync high from a+1, four
        // synchronised cycles a+2 to a+5 end the wake zero at a+5, the first
        // amplify at a+6, six edges after a, READY at a+14
        alive = 1'b1;
        wait_edges(1);
        alive_edge = edge_count;
        expect_first_amplify("slow ramp");
        if (edge_count != alive_edge + 6)
            fail($sformatf("first amplify %0d edges after the last alive rise, expected 6",
                           edge_count - alive_edge));
        expect_ready("slow ramp");
        $display("slow ramp: ready %0d cycles after release, %0d after the last alive rise",
                 edge_count - release_edge, edge_count - alive_edge);

        // steady auto-zero to the end
        wait_edges(70);
        if (ready !== 1'b1) fail("ready fell while alive");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
