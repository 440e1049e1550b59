// ============================================================================
// tb_sequencer.sv    self-checking testbench of the phase sequencer
// ============================================================================

`timescale 1ns/1ps

module tb_sequencer;

    localparam real PERIOD = 1000.0;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic alive = 1'b0;
    logic pd_core, s1, s2, s3, s4, ready;

    int failures = 0;
    int edge_count = 0;

    sequencer dut (.clk, .pd, .alive, .pd_core, .s1, .s2, .s3, .s4, .ready);

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) edge_count++;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Cycle checks
    // ------------------------------------------------------------------------
    // Outputs are sampled at the falling clock edge, half a cycle away from
    // every transition.

    logic [3:0] phase, phase_last;
    int         run_length;
    logic       alive_steady;
    logic       wake_pending, settling_amplify;

    assign phase = {s1, s2, s3, s4};

    initial begin
        phase_last   = 4'b0000;
        run_length   = 0;
        alive_steady = 1'b0;
        wake_pending = 1'b1;
        settling_amplify = 1'b0;
    end

    // every release and every restart is a wake, whose first amplify is short
    always @(negedge pd_core or negedge dut.alive_sync)
        wake_pending = 1'b1;

    function automatic string name(input logic [3:0] value);
        case (value)
            4'b0000: return "off";
            4'b1100: return "zero";
            4'b0100: return "zero gap";
            4'b0011: return "amplify";
            4'b0010: return "amplify gap";
            default: return $sformatf("%b", value);
        endcase
    endfunction

    function automatic bit allowed(input logic [3:0] from, input logic [3:0] to);
        case ({from, to})
            {4'b0000, 4'b1100},
            {4'b1100, 4'b0100},
            {4'b0100, 4'b0011},
            {4'b0100, 4'b1100},
            {4'b0011, 4'b0010},
            {4'b0010, 4'b1100}: return 1'b1;
            default:            return from == to;
        endcase
    endfunction

    always @(negedge clk) begin
        // Icarus 13 gets $isunknown of a concatenation wrong, so reduce instead.
        if ((^{pd_core, phase, ready}) === 1'bx)
            fail($sformatf("unknown output pd_core=%b s=%b ready=%b", pd_core, phase, ready));

        // non-overlap
        if (s1 && s4) fail("s1 and s4 both high");
        if (s2 && s3) fail("s2 and s3 both high");
        if (s1 && !s2) fail("s1 high without s2");
        if (s4 && !s3) fail("s4 high without s3");
        if (pd_core && (phase != 4'b0000 || ready)) fail("outputs active while pd_core is high");
        if (ready && phase != 4'b0011 && phase != 4'b0010 && phase != 4'b1100 && phase != 4'b0100)
            fail("ready high with every switch open");

        // order and length of the phases
        if (!pd_core) begin
            if (phase != phase_last) begin
                if (!allowed(phase_last, phase))
                    fail($sformatf("%s followed by %s", name(phase_last), name(phase)));
                if ((phase_last == 4'b0100 || phase_last == 4'b0010) && run_length != 1)
                    fail($sformatf("%s lasted %0d cycles", name(phase_last), run_length));
                if (alive_steady && phase_last == 4'b0011 && run_length != (settling_amplify ? 8 : 27))
                    fail($sformatf("%s amplify lasted %0d cycles", settling_amplify ? "settling" : "periodic",
                                   run_length));
                if (phase == 4'b0011) begin
                    settling_amplify = wake_pending;
                    wake_pending = 1'b0;
                end
                run_length = 1;
                alive_steady = alive && dut.alive_sync;
            end else begin
                run_length++;
                alive_steady &= alive && dut.alive_sync;
            end
        end
        phase_last = pd_core ? 4'b0000 : phase;
    end

    // periodic zero lasts three cycles and the period is 32 cycles
    int last_s3_rise = -1;
    int zero_start   = -1;
    logic period_steady = 1'b0;

    always @(posedge s3) begin
        #1;
        if (wake_pending) begin
            last_s3_rise = -1;
        end else begin
            if (period_steady && last_s3_rise >= 0 && edge_count - last_s3_rise != 32)
                fail($sformatf("auto-zero period of %0d cycles", edge_count - last_s3_rise));
            last_s3_rise = period_steady ? edge_count : -1;
        end
    end

    always @(posedge s1) begin
        #1;
        zero_start = edge_count;
    end

    always @(negedge s1) begin
        #1;
        if (period_steady && zero_start >= 0 && edge_count - zero_start != 3)
            fail($sformatf("periodic zero of %0d cycles", edge_count - zero_start));
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic check_off(input string when);
        if (pd_core !== 1'b1 || phase !== 4'b0000 || ready !== 1'b0)
            fail($sformatf("%s: pd_core=%b s=%b ready=%b", when, pd_core, phase, ready));
    endtask

    // PD released between edges; returns the edge on which pd_core fell
    task automatic release_pd(output int release_edge);
        @(posedge clk);
        #(PERIOD * 0.3);
        pd = 1'b0;
        wait_edges(1);
        if (pd_core !== 1'b1) fail("pd_core released one edge after PD");
        wait_edges(1);
        if (pd_core !== 1'b0) fail("pd_core not released two edges after PD");
        release_edge = edge_count;
        if (phase !== 4'b0000) fail("switches moved on the release edge");
        wait_edges(1);
        if (phase !== 4'b1100) fail($sformatf("release not followed by zero: %s", name(phase)));
    endtask

    // watchdog, for a design that never reaches an awaited phase
    initial begin
        #(PERIOD * 1000);
        fail("watchdog: a case never finished");
        $display("failures = %0d", failures);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int release_edge, restart_edge, alive_edge, expected;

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
        if (phase !== 4'b1100) fail("zero did not hold until alive");

        // alive caught at edge a and synchronised at a+1, zero ends after two
        // synchronised cycles at a+3, gap to a+4
        @(posedge s3);
        #1;
        expected = alive_edge + 4;
        if (edge_count != expected)
            fail($sformatf("first amplify at edge %0d, expected %0d", edge_count - release_edge, expected - release_edge));
        if (s4 !== 1'b1) fail("s4 did not close with s3");
        $display("first amplify %0d cycles after release", edge_count - release_edge);

        // ready 20 cycles after release
        fork
            begin
                @(posedge ready);
                #1;
                if (edge_count != release_edge + 20)
                    fail($sformatf("ready after %0d cycles, expected 20", edge_count - release_edge));
                $display("ready %0d cycles after release", edge_count - release_edge);
            end
            begin
                wait_edges(40);
                fail("ready never rose");
            end
        join_any
        disable fork;

        // steady auto-zero
        period_steady = 1'b1;
        wait_edges(100);
        if (ready !== 1'b1) fail("ready fell while alive");

        // alive falls in amplify
        wait (phase == 4'b0011 && dut.count == 5);
        period_steady = 1'b0;
        #(PERIOD * 0.2);
        alive = 1'b0;
        wait_edges(2);
        if (phase !== 4'b0011) fail("amplify left before alive was synchronised");
        wait_edges(1);
        if (ready !== 1'b0) fail("ready still high three edges after alive fell");
        if (phase !== 4'b0010) fail($sformatf("alive fall opened %s, expected amplify gap", name(phase)));
        wait_edges(1);
        if (phase !== 4'b1100) fail($sformatf("restart went to %s, expected zero", name(phase)));
        restart_edge = edge_count;
        wait_edges(10);
        if (phase !== 4'b1100 || ready !== 1'b0) fail("restart left zero without alive");

        // alive returns, ready counts 20 cycles from the restart
        #(PERIOD * 0.4);
        alive = 1'b1;
        wait_edges(1);
        alive_edge = edge_count;
        @(posedge s3);
        #1;
        if (edge_count != alive_edge + 4)
            fail($sformatf("amplify %0d edges after alive returned, expected 4", edge_count - alive_edge));
        @(posedge ready);
        #1;
        if (edge_count != restart_edge + 20)
            fail($sformatf("ready %0d cycles after the restart, expected 20", edge_count - restart_edge));

        // alive falls in the periodic zero
        wait_edges(40);
        wait (phase == 4'b1100);
        #(PERIOD * 0.2);
        alive = 1'b0;
        wait_edges(6);
        if (phase !== 4'b1100 || ready !== 1'b0) fail("alive fall in zero did not hold zero");
        alive = 1'b1;
        wait_edges(5);
        if (phase !== 4'b0011) fail($sformatf("no amplify after alive returned: %s", name(phase)));

        // PD in the middle of a period, between edges
        wait_edges(50);
        period_steady = 1'b1;
        wait (phase == 4'b0011 && dut.count == 13);
        period_steady = 1'b0;
        #(PERIOD * 0.35);
        pd = 1'b1;
        #1;
        check_off("1 ns after PD");
        wait_edges(3);
        check_off("PD held");

        // PD during the gap before zero
        release_pd(release_edge);
        wait_edges(30);
        wait (phase == 4'b0010);
        #(PERIOD * 0.6);
        pd = 1'b1;
        #1;
        check_off("1 ns after PD in a gap");

        // late alive, ready rises with the first amplify
        alive = 1'b0;
        release_pd(release_edge);
        wait_edges(24);
        #(PERIOD * 0.5);
        alive = 1'b1;
        @(posedge s3);
        #1;
        if (ready !== 1'b1)
            fail("ready did not rise with a late first amplify");
        period_steady = 1'b1;

        wait_edges(70);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
