// ============================================================================
// tb_ripple.sv    VREF of the model over many auto-zero periods
// ============================================================================

`timescale 1ns/1ps

module tb_ripple;

    localparam real PERIOD    = 1000.0;
    localparam real SETTLE_NS = 200000.0;
    localparam real SAMPLE_NS = 20.0;

    real   vdda, vddl, periods;
    real   vss = 0.0;
    real   vref;
    logic  clk = 1'b0;
    logic  pd = 1'b0;
    logic  ready;
    string waves;
    int    handle;

    bandgap_model dut (.vdda, .vddl, .vss, .clk, .pd, .vref, .ready);

    always #(PERIOD / 2) clk = ~clk;

    // samples from an S4 closing on, over whole auto-zero periods
    initial begin
        if (!$value$plusargs("vdda=%f", vdda) || !$value$plusargs("vddl=%f", vddl) ||
            !$value$plusargs("periods=%f", periods) || !$value$plusargs("waves=%s", waves))
            $fatal(1, "tb_ripple: give +vdda, +vddl, +periods and +waves");
        handle = $fopen(waves, "w");
        if (handle == 0)
            $fatal(1, "tb_ripple: cannot write %s", waves);
        #5 pd = 1'b1;
        #(3 * PERIOD) pd = 1'b0;
        #(SETTLE_NS);
        if (ready !== 1'b1)
            $fatal(1, "tb_ripple: READY low after %.0f us", SETTLE_NS / 1000.0);
        @(posedge dut.s4);
        $fwrite(handle, "time vref\n");
        repeat ($rtoi(periods * 32.0 * PERIOD / SAMPLE_NS)) begin
            $fwrite(handle, "%.9e %.9e\n", $realtime * 1e-9, vref);
            #(SAMPLE_NS);
        end
        $fclose(handle);
        $display("ripple run done");
        $finish;
    end

endmodule
