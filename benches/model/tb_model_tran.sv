// ============================================================================
// tb_model_tran.sv    the model under the tran bench's stimulus
// ============================================================================

`timescale 1ns/1ps

module tb_model_tran;

    // clock and PD crossings of macro.spice and tran.sp at half VDDL
    localparam real CLOCK_FIRST_NS = 502.5;
    localparam real HALF_PERIOD_NS = 500.0;
    localparam real PD_RISE_NS     = 5.0;
    localparam real PD_FALL_NS     = 2002.5;
    localparam real SAMPLE_NS      = 10.0;

    real  vdda, vddl, stop_ns;
    real  vss = 0.0;
    real  vref;
    logic clk = 1'b0;
    logic pd = 1'b0;
    logic ready;
    string waves;
    int   handle;

    bandgap_model dut (.vdda, .vddl, .vss, .clk, .pd, .vref, .ready);

    initial begin
        if (!$value$plusargs("vdda=%f", vdda) || !$value$plusargs("vddl=%f", vddl) ||
            !$value$plusargs("stop_ns=%f", stop_ns) || !$value$plusargs("waves=%s", waves))
            $fatal(1, "tb_model_tran: give +vdda, +vddl, +stop_ns and +waves");
        handle = $fopen(waves, "w");
        if (handle == 0)
            $fatal(1, "tb_model_tran: cannot write %s", waves);
        $fwrite(handle, "time vref s4 pd ready\n");
    end

    // stimulus
    initial begin
        #(CLOCK_FIRST_NS);
        forever begin
            clk = 1'b1;
            #(HALF_PERIOD_NS);
            clk = 1'b0;
            #(HALF_PERIOD_NS);
        end
    end

    initial begin
        #(PD_RISE_NS) pd = 1'b1;
        #(PD_FALL_NS - PD_RISE_NS) pd = 1'b0;
    end

    // samples in the layout of ngspice's wrdata, logic at its supply level
    initial begin
        #1;
        while ($realtime <= stop_ns) begin
            $fwrite(handle, "%.9e %.9e %.3f %.3f %.3f\n", $realtime * 1e-9, vref, dut.s4 ? vdda : 0.0,
                    pd ? vddl : 0.0, ready ? vddl : 0.0);
            #(SAMPLE_NS);
        end
        $fclose(handle);
        $display("model run done");
        $finish;
    end

endmodule
