// ============================================================================
// bandgap_model.sv    real-number model of the bandgap macro
// ============================================================================

`timescale 1ns/1ps

module bandgap_model (
    input  real  vdda,
    input  real  vddl,
    input  real  vss,
    input  logic clk,
    input  logic pd,
    output real  vref,
    output logic ready
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real KELVIN    = 273.15;
    localparam real STEP_NS   = 10.0;
    localparam real STEP      = STEP_NS * 1e-9;

    // ------------------------------------------------------------------------
    // Parameters from the block runs
    // ------------------------------------------------------------------------
    // Read from the file given as +parameters=FILE, one "name value" a line
    // in SI units, as benches/model/run.py writes it. Every name must be
    // there, so that a model never runs on a default.

    localparam int COUNT = 21;

    string NAMES [COUNT] = '{
        "temp_c", "vbe1_v", "dvbe_n",
        "r1_ohm", "r2_ohm", "r3b_ohm",
        "mirror_out", "buffer_offset_v", "buffer_tau_s",
        "ng_gain", "startup_delay_s", "startup_tau_s",
        "wake_vbg_v", "loop_tau_s", "offset_wake_v",
        "offset_zero_v", "offset_drift_v_per_s", "ng_step_open_v",
        "ng_step_close_v", "ng_droop_v_per_s", "pd_tau_s"
    };

    real temp_c;            // corner temperature
    real vbe1;              // VBE of Q1 at the operating point
    real dvbe_n;            // delta VBE over VT ln 8
    real r1;
    real r2;
    real r3b;               // string below the tap
    real mirror_out;        // output leg over leg B
    real buffer_offset;
    real buffer_tau;
    real ng_gain;           // tap over ng, loop open
    real startup_delay;     // core release to the start of the rise
    real startup_tau;
    real wake_vbg;          // tap held by the settling loop in the wake zero
    real loop_tau;
    real offset_wake;       // V(A) - V(B) stored by the wake zero
    real offset_zero;       // the same by a periodic zero
    real offset_drift;      // per second in the amplify phase
    real ng_step_open;      // step on ng as S4 opens
    real ng_step_close;     // step on ng as S4 closes
    real ng_droop;          // per second while S4 is open
    real pd_tau;            // VREF pull-down in power-down

    real            values [COUNT];
    bit [COUNT-1:0] loaded;
    bit             parameters_ready = 1'b0;

    task automatic load_parameters;
        string path, line, name;
        real   value;
        int    handle;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "bandgap_model: no +parameters=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "bandgap_model: cannot open %s", path);
        loaded = '0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "bandgap_model: cannot read the line '%s' of %s", line, path);
            for (int index = 0; index < COUNT; index++)
                if (name == NAMES[index]) begin
                    values[index] = value;
                    loaded[index] = 1'b1;
                end
        end
        $fclose(handle);
        if (loaded != '1)
            $fatal(1, "bandgap_model: %s lacks parameters (loaded %b)", path, loaded);

        temp_c        = values[0];
        vbe1          = values[1];
        dvbe_n        = values[2];
        r1            = values[3];
        r2            = values[4];
        r3b           = values[5];
        mirror_out    = values[6];
        buffer_offset = values[7];
        buffer_tau    = values[8];
        ng_gain       = values[9];
        startup_delay = values[10];
        startup_tau   = values[11];
        wake_vbg      = values[12];
        loop_tau      = values[13];
        offset_wake   = values[14];
        offset_zero   = values[15];
        offset_drift  = values[16];
        ng_step_open  = values[17];
        ng_step_close = values[18];
        ng_droop      = values[19];
        pd_tau        = values[20];

        if (r1 <= 0.0 || r2 <= 0.0 || r3b <= 0.0 || loop_tau <= 0.0 || startup_tau <= 0.0 || buffer_tau <= 0.0 ||
            pd_tau <= 0.0)
            $fatal(1, "bandgap_model: a resistor or time constant in %s is not positive", path);
    endtask

    initial begin
        load_parameters();
        parameters_ready = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Core equation
    // ------------------------------------------------------------------------
    // The loop holds V(A) - V(B) at the offset stored on C_os, so the diode
    // legs carry I = (dVBE - offset) / R1 + (VBE1 - offset) / R2, and the
    // output leg gives VREF_core = R3b I at the tap.

    function automatic real thermal_voltage();
        return BOLTZMANN * (temp_c + KELVIN) / CHARGE;
    endfunction

    function automatic real core_current(input real offset);
        real dvbe;
        dvbe = dvbe_n * thermal_voltage() * $ln(8.0);
        return (dvbe - offset) / r1 + (vbe1 - offset) / r2;
    endfunction

    function automatic real vref_core(input real offset);
        return r3b * mirror_out * core_current(offset);
    endfunction

    function automatic real approach(input real value, input real target, input real tau);
        return value + (target - value) * (1.0 - $exp(-STEP / tau));
    endfunction

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic alive, pd_buffer, pd_core, wake, settle, s1, s2, s3, s4;

    sequencer control (.clk, .pd, .alive, .pd_buffer, .pd_core, .wake, .settle, .s1, .s2, .s3, .s4, .ready);

    // ------------------------------------------------------------------------
    // Core state
    // ------------------------------------------------------------------------
    // vbg is the tap against VSS. The start-up compares it with V(A), which
    // sits at VBE1 once the diodes conduct, so alive is vbg above VBE1. A
    // testbench can force vbg to take the core into its dead band.

    real     vbg = 0.0;
    real     offset = 0.0;
    realtime injection_start = 0.0;

    assign alive = parameters_ready && vbg > vbe1;

    // start-up injects from the core's release, or when a wake finds it dead
    always @(negedge pd_core) injection_start = $realtime;
    always @(posedge settle) if (!alive) injection_start = $realtime;

    // offset stored as S1 opens
    always @(negedge s1) if (!pd_core) offset = settle ? offset_wake : offset_zero;

    // charge that S4 puts on ng, seen at the tap through the open loop
    always @(posedge s4) if (!pd_core && alive) vbg = vbg + ng_gain * ng_step_close;
    always @(negedge s4) if (!pd_core && alive) vbg = vbg + ng_gain * ng_step_open;

    always #(STEP_NS) begin
        if (!parameters_ready) begin
            vbg = 0.0;
        end else if (pd_core) begin
            vbg = 0.0;
        end else if (settle) begin
            if ($realtime - injection_start >= startup_delay * 1e9)
                vbg = approach(vbg, wake_vbg, startup_tau);
        end else if (!alive) begin
            // dead band: the loop sees no error and the core current decays
            vbg = approach(vbg, 0.0, loop_tau);
        end else if (s4) begin
            vbg = approach(vbg, vref_core(offset), loop_tau);
        end else begin
            vbg = vbg + ng_gain * ng_droop * STEP;
        end

        if (s3 && !pd_core)
            offset = offset + offset_drift * STEP;
    end

    // ------------------------------------------------------------------------
    // Buffer
    // ------------------------------------------------------------------------

    real follower = 0.0;

    always #(STEP_NS) begin
        if (!parameters_ready || pd_buffer)
            follower = approach(follower, 0.0, pd_tau);
        else
            follower = approach(follower, vbg + buffer_offset, buffer_tau);
        vref = vss + follower;
    end

    // ------------------------------------------------------------------------
    // Supplies
    // ------------------------------------------------------------------------

    initial begin
        #1;
        if (vdda - vss < 3.0 || vdda - vss > 3.6)
            $display("bandgap_model: warning: VDDA of %.3f V is outside 3.0 to 3.6 V", vdda - vss);
        if (vddl - vss < 1.62 || vddl - vss > 1.98)
            $display("bandgap_model: warning: VDDL of %.3f V is outside 1.62 to 1.98 V", vddl - vss);
    end

endmodule
