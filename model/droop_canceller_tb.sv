// ==============================================================================
// droop_canceller_tb.sv: one wake of the model beside its reference twin
// ==============================================================================

`timescale 1ns / 1fs

module droop_canceller_tb #(
    parameter real EDGE_NS          = 50.0,
    parameter real ON_TIME_NS       = 10.0,
    parameter real LOAD_LEAD_NS     = 0.0,
    parameter real STOP_NS          = 400.0,
    parameter real SAMPLE_NS        = 0.01,
    parameter real DELAY_NS         = 0.73,
    parameter real RISE_NS          = 0.5,
    parameter real HELD_MA          = 48.0,
    parameter real TURNOFF_NS       = 80.0,
    parameter real RAMP_DELAY_NS    = 0.0,
    parameter real REPLICA_RATIO    = 20.0,
    parameter real IDLE_VDDH_UA     = 0.0,
    parameter real LOAD_MA          = 60.0,
    parameter real LOAD_RISE_NS     = 1.25,
    parameter real VDD_V            = 1.8,
    parameter real VDDH_V           = 3.3,
    parameter real VDD_PACKAGE_OHM  = 0.05,
    parameter real VDD_PACKAGE_NH   = 1.5,
    parameter real VSS_PACKAGE_OHM  = 0.05,
    parameter real VSS_PACKAGE_NH   = 1.5,
    parameter real VDDH_PACKAGE_OHM = 0.25,
    parameter real VDDH_PACKAGE_NH  = 7.5,
    parameter real DECAP_VDD_NF     = 1.001,
    parameter real DECAP_VDDH_NF    = 1.001,
    parameter real STEP_NS          = 0.001
);

    logic   inject = 0, pwr_en = 0;
    real    rail_v, out_a, vddh_a;
    real    reference_load_a, reference_rail_v, reference_vddh_rail_v;
    real    no_current = 0.0;
    integer file;
    string  path;

    // --------------------------------------------------------------------------
    // Model under test
    // --------------------------------------------------------------------------

    droop_canceller_model #(
        .DELAY_NS         (DELAY_NS),
        .RISE_NS          (RISE_NS),
        .HELD_MA          (HELD_MA),
        .TURNOFF_NS       (TURNOFF_NS),
        .RAMP_DELAY_NS    (RAMP_DELAY_NS),
        .REPLICA_RATIO    (REPLICA_RATIO),
        .IDLE_VDDH_UA     (IDLE_VDDH_UA),
        .LOAD_MA          (LOAD_MA),
        .LOAD_RISE_NS     (LOAD_RISE_NS),
        .VDD_V            (VDD_V),
        .VDDH_V           (VDDH_V),
        .VDD_PACKAGE_OHM  (VDD_PACKAGE_OHM),
        .VDD_PACKAGE_NH   (VDD_PACKAGE_NH),
        .VSS_PACKAGE_OHM  (VSS_PACKAGE_OHM),
        .VSS_PACKAGE_NH   (VSS_PACKAGE_NH),
        .VDDH_PACKAGE_OHM (VDDH_PACKAGE_OHM),
        .VDDH_PACKAGE_NH  (VDDH_PACKAGE_NH),
        .DECAP_VDD_NF     (DECAP_VDD_NF),
        .DECAP_VDDH_NF    (DECAP_VDDH_NF),
        .STEP_NS          (STEP_NS)
    ) dut (
        .inject (inject),
        .pwr_en (pwr_en),
        .rail_v (rail_v),
        .out_a  (out_a),
        .vddh_a (vddh_a)
    );

    // --------------------------------------------------------------------------
    // Reference twin without the canceller
    // --------------------------------------------------------------------------

    baseband_load_model #(
        .LOAD_MA      (LOAD_MA),
        .LOAD_RISE_NS (LOAD_RISE_NS),
        .STEP_NS      (STEP_NS)
    ) reference_load (
        .pwr_en (pwr_en),
        .load_a (reference_load_a)
    );

    package_network_model #(
        .VDD_V            (VDD_V),
        .VDDH_V           (VDDH_V),
        .VDD_PACKAGE_OHM  (VDD_PACKAGE_OHM),
        .VDD_PACKAGE_NH   (VDD_PACKAGE_NH),
        .VSS_PACKAGE_OHM  (VSS_PACKAGE_OHM),
        .VSS_PACKAGE_NH   (VSS_PACKAGE_NH),
        .VDDH_PACKAGE_OHM (VDDH_PACKAGE_OHM),
        .VDDH_PACKAGE_NH  (VDDH_PACKAGE_NH),
        .DECAP_VDD_NF     (DECAP_VDD_NF),
        .DECAP_VDDH_NF    (DECAP_VDDH_NF),
        .STEP_NS          (STEP_NS)
    ) reference_network (
        .load_a      (reference_load_a),
        .out_a       (no_current),
        .vddh_a      (no_current),
        .rail_v      (reference_rail_v),
        .vddh_rail_v (reference_vddh_rail_v)
    );

    // --------------------------------------------------------------------------
    // Wake and record
    // --------------------------------------------------------------------------
    // Each record holds time and value pairs, as ngspice's wrdata writes them.

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "no +out=FILE given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        // The sequencer raises pwr_en and inject on one clock edge. Their
        // buffers carry different loads, so the load starts LOAD_LEAD_NS
        // before the inject pin's edge (after it, if negative). The lead is a
        // figure of the bench, not of the canceller.
        fork
            #(EDGE_NS - LOAD_LEAD_NS) pwr_en = 1;
            begin
                #(EDGE_NS) inject = 1;
                #(ON_TIME_NS) inject = 0;
            end
        join_none
    end

    always #(SAMPLE_NS) begin
        $fwrite(file, "%.6e %.9e %.6e %.9e %.6e %.9e %.6e %.9e\n",
                1e-9 * $realtime, rail_v, 1e-9 * $realtime, reference_rail_v,
                1e-9 * $realtime, out_a, 1e-9 * $realtime, vddh_a);
        if ($realtime >= STOP_NS) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
