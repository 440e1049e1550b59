// ============================================================================
// tb_pd_cycling.sv    long PD cycling of the model at random moments
// ============================================================================

`timescale 1ns/1ps

module tb_pd_cycling;

    localparam real PERIOD       = 1000.0;
    localparam real BAND         = 0.005;
    localparam real WAKE_LIMIT   = 20000.0;   // ns from PD release
    localparam real GROUND_LIMIT = 5e-3;      // V in power-down
    localparam real GROUND_AFTER = 1000.0;    // ns after PD rises

    // power-down and awake spans, ns, drawn evenly between these
    localparam int PD_SHORTEST    = 50;
    localparam int PD_LONGEST     = 40000;
    localparam int AWAKE_SHORTEST = 100;
    localparam int AWAKE_LONGEST  = 100000;

    real  vdda, vddl, run_ns, final_vref;
    real  vss = 0.0;
    real  vref;
    logic clk = 1'b0;
    logic pd = 1'b0;
    logic ready;
    int   seed, first_seed;

    int      failures = 0;
    int      cycles = 0;
    int      wakes = 0;
    int      short_wakes = 0;    // PD rose again before READY
    real     wake_longest = 0.0;
    realtime pd_rise = 0.0;
    realtime release_time = 0.0;
    realtime last_outside = 0.0;
    bit      waking = 1'b0;

    bandgap_model dut (.vdda, .vddl, .vss, .clk, .pd, .vref, .ready);

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %0t: %s", $realtime, message);
    endtask

    function automatic bit in_band(input real value);
        return value > final_vref * (1.0 - BAND) && value < final_vref * (1.0 + BAND);
    endfunction

    // ------------------------------------------------------------------------
    // Rules
    // ------------------------------------------------------------------------

    always #10 begin
        if (dut.parameters_ready && final_vref > 0.0) begin
            if (!in_band(vref))
                last_outside = $realtime;
            if (ready && !in_band(vref))
                fail($sformatf("READY high with VREF at %.5f V", vref));
            if (pd && $realtime - pd_rise > GROUND_AFTER && (vref > GROUND_LIMIT || vref < -GROUND_LIMIT))
                fail($sformatf("VREF at %.4f V in power-down", vref));
            if (!pd && waking && $realtime - release_time > WAKE_LIMIT + 12 * PERIOD) begin
                fail("READY not high 32 us after release");
                waking = 1'b0;
            end
        end
    end

    always @(posedge ready) begin
        if (waking) begin
            wakes++;
            if (last_outside - release_time > wake_longest)
                wake_longest = last_outside - release_time;
            if (last_outside - release_time > WAKE_LIMIT)
                fail($sformatf("wake of %.2f us", (last_outside - release_time) / 1000.0));
            waking = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    function automatic int draw(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    initial begin
        if (!$value$plusargs("vdda=%f", vdda) || !$value$plusargs("vddl=%f", vddl) ||
            !$value$plusargs("run_ns=%f", run_ns) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "tb_pd_cycling: give +vdda, +vddl, +run_ns and +seed");
        first_seed = seed;
        #5;
        pd_rise = $realtime;
        pd = 1'b1;
        wait (dut.parameters_ready);
        final_vref = dut.vref_core(dut.offset_zero) + dut.buffer_offset;

        while ($realtime < run_ns) begin
            #(draw(PD_SHORTEST, PD_LONGEST));
            pd = 1'b0;
            release_time = $realtime;
            last_outside = $realtime;
            waking = 1'b1;
            #(draw(AWAKE_SHORTEST, AWAKE_LONGEST));
            if (waking)
                short_wakes++;
            waking = 1'b0;
            pd_rise = $realtime;
            pd = 1'b1;
            #1;
            if (ready !== 1'b0)
                fail("READY high 1 ns after PD");
            cycles++;
        end

        $display("seed = %0d", first_seed);
        $display("final_vref_v = %.6f", final_vref);
        $display("run_ms = %.3f", $realtime / 1e6);
        $display("pd_cycles = %0d", cycles);
        $display("wakes = %0d", wakes);
        $display("cut_wakes = %0d", short_wakes);
        $display("wake_longest_us = %.3f", wake_longest / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
