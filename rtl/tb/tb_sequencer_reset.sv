// ============================================================================
// tb_sequencer_reset.sv    reset test of the phase sequencer
// ============================================================================

`timescale 1ns/1ps

module tb_sequencer_reset;

    logic clk = 1'b0;
    logic pd;
    logic alive = 1'b0;
    logic pd_buffer, pd_core, wake, settle, s1, s2, s3, s4, ready;
    logic [8:0] outputs, unknown;

    sequencer dut (.clk, .pd, .alive, .pd_buffer, .pd_core, .wake, .settle, .s1, .s2, .s3, .s4, .ready);

    assign outputs = {pd_buffer, pd_core, wake, settle, s1, s2, s3, s4, ready};

    always #500 clk = ~clk;

    task automatic sample;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    // Every flop starts unknown. PD is asserted before the first clock edge,
    // so only the asynchronous reset can clear them, then the outputs are
    // sampled with PD held, after release, through the wake zero and once
    // alive is up, over a whole auto-zero period.
    initial begin
        unknown = '0;
        #10;
        pd = 1'b1;
        #1;
        sample();
        repeat (3) @(negedge clk) sample();
        pd = 1'b0;
        repeat (6) @(negedge clk) sample();
        alive = 1'b1;
        repeat (60) @(negedge clk) sample();
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
