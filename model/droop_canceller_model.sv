// ==============================================================================
// droop_canceller_model.sv: real-number canceller on its package network
// ==============================================================================

`timescale 1ns / 1fs

// ------------------------------------------------------------------------------
// Baseband load
// ------------------------------------------------------------------------------

module baseband_load_model #(
    parameter real LOAD_MA      = 60.0,
    parameter real LOAD_RISE_NS = 1.25,
    parameter real STEP_NS      = 0.001
) (
    input  logic pwr_en,
    output real  load_a
);

    real enabled_at;
    bit  enabled = 0;

    initial load_a = 0.0;

    always @(posedge pwr_en) begin
        enabled_at = $realtime;
        enabled    = 1;
    end

    // The load stays on once enabled, as the ramp capacitor of the testbench
    // holds its voltage after pwr_en falls.
    always #(STEP_NS)
        if (enabled)
            load_a = 1e-3 * LOAD_MA * ramp_share(($realtime - enabled_at) / LOAD_RISE_NS);

    function automatic real ramp_share(input real x);
        return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    endfunction

endmodule

// ------------------------------------------------------------------------------
// Canceller current
// ------------------------------------------------------------------------------
// The array gate settles on the replica with one time constant once the kick
// has carried it past the threshold, so the current rises as a first-order
// step after a dead time: delay is its 50% point and rise its 10% to 90% time,
// which is the time constant times ln 9. The current is held while inject is
// high and then ramps linearly to zero. Turn-off is a 10% to 90% figure, so the
// full ramp is 1.25 times it.

module canceller_current_model #(
    parameter real DELAY_NS      = 0.73,
    parameter real RISE_NS       = 0.5,
    parameter real HELD_MA       = 48.0,
    parameter real TURNOFF_NS    = 80.0,
    parameter real RAMP_DELAY_NS = 0.0,
    parameter real REPLICA_RATIO = 20.0,
    parameter real IDLE_VDDH_UA  = 0.0,
    parameter real STEP_NS       = 0.001
) (
    input  logic inject,
    output real  out_a,
    output real  vddh_a
);

    localparam real TAU_NS       = RISE_NS / $ln(9.0);
    localparam real DEAD_NS      = DELAY_NS - TAU_NS * $ln(2.0);
    localparam real RAMP_FULL_NS = TURNOFF_NS / 0.8;

    real fired_at, released_at;
    bit  fired = 0, released = 0;
    real rise, ramp;

    initial begin
        out_a  = 0.0;
        vddh_a = 1e-6 * IDLE_VDDH_UA;
    end

    always @(posedge inject) begin
        fired_at = $realtime;
        fired    = 1;
        released = 0;
    end

    always @(negedge inject)
        if (fired) begin
            released_at = $realtime;
            released    = 1;
        end

    always #(STEP_NS) begin
        rise = fired ? settled(($realtime - fired_at - DEAD_NS) / TAU_NS) : 0.0;
        ramp = released ? 1.0 - share(($realtime - released_at - RAMP_DELAY_NS) / RAMP_FULL_NS) : 1.0;
        out_a  = 1e-3 * HELD_MA * rise * ramp;

        // The replica's share returns through vss, not through out
        vddh_a = out_a * (1.0 + 1.0 / REPLICA_RATIO) + 1e-6 * IDLE_VDDH_UA;
    end

    function automatic real share(input real x);
        return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    endfunction

    function automatic real settled(input real x);
        return x < 0.0 ? 0.0 : 1.0 - $exp(-x);
    endfunction

endmodule

// ------------------------------------------------------------------------------
// Package network
// ------------------------------------------------------------------------------
// Series R and L from the board to the die on vdd, vss and vddh, with decap
// from vdd and vddh to vss on the die. The die has no capacitance to the
// board, so the vss package carries the sum of the vdd and vddh currents and
// the two loops share its inductance:
//
//   (Lvdd + Lvss) di_vdd/dt + Lvss di_vddh/dt = VDD  - rail  - (Rvdd + Rvss) i_vdd - Rvss i_vddh
//   Lvss di_vdd/dt + (Lvss + Lvddh) di_vddh/dt = VDDH - rail_h - Rvss i_vdd - (Rvss + Rvddh) i_vddh
//   Cvdd  d rail/dt   = i_vdd + out_a - load_a
//   Cvddh d rail_h/dt = i_vddh - vddh_a
//
// The currents are stepped first and the decap voltages then take the new
// currents (semi-implicit Euler), which keeps the lossless LC loop from
// growing as forward Euler would.

module package_network_model #(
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
) (
    input  real load_a,
    input  real out_a,
    input  real vddh_a,
    output real rail_v,
    output real vddh_rail_v
);

    localparam real DT     = 1e-9 * STEP_NS;
    localparam real LVDD   = 1e-9 * VDD_PACKAGE_NH;
    localparam real LVSS   = 1e-9 * VSS_PACKAGE_NH;
    localparam real LVDDH  = 1e-9 * VDDH_PACKAGE_NH;
    localparam real CVDD   = 1e-9 * DECAP_VDD_NF;
    localparam real CVDDH  = 1e-9 * DECAP_VDDH_NF;
    localparam real M11    = LVDD + LVSS;
    localparam real M12    = LVSS;
    localparam real M22    = LVSS + LVDDH;
    localparam real DETERMINANT = M11 * M22 - M12 * M12;

    real i_vdd, i_vddh, v_vdd, v_vddh, di_vdd, di_vddh;

    // DC state with the idle currents, before the first step
    initial begin
        #0;
        i_vdd       = load_a - out_a;
        i_vddh      = vddh_a;
        rail_v      = VDD_V - VDD_PACKAGE_OHM * i_vdd - VSS_PACKAGE_OHM * (i_vdd + i_vddh);
        vddh_rail_v = VDDH_V - VDDH_PACKAGE_OHM * i_vddh - VSS_PACKAGE_OHM * (i_vdd + i_vddh);
    end

    always #(STEP_NS) begin
        v_vdd   = VDD_V - rail_v - (VDD_PACKAGE_OHM + VSS_PACKAGE_OHM) * i_vdd - VSS_PACKAGE_OHM * i_vddh;
        v_vddh  = VDDH_V - vddh_rail_v - VSS_PACKAGE_OHM * i_vdd - (VSS_PACKAGE_OHM + VDDH_PACKAGE_OHM) * i_vddh;
        di_vdd  = (M22 * v_vdd - M12 * v_vddh) / DETERMINANT;
        di_vddh = (M11 * v_vddh - M12 * v_vdd) / DETERMINANT;
        i_vdd   = i_vdd + DT * di_vdd;
        i_vddh  = i_vddh + DT * di_vddh;

        rail_v      = rail_v + DT / CVDD * (i_vdd + out_a - load_a);
        vddh_rail_v = vddh_rail_v + DT / CVDDH * (i_vddh - vddh_a);
    end

endmodule

// ------------------------------------------------------------------------------
// Canceller, load and network
// ------------------------------------------------------------------------------

module droop_canceller_model #(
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
) (
    input  logic inject,
    input  logic pwr_en,
    output real  rail_v,
    output real  out_a,
    output real  vddh_a
);

    real load_a, vddh_rail_v;

    baseband_load_model #(
        .LOAD_MA      (LOAD_MA),
        .LOAD_RISE_NS (LOAD_RISE_NS),
        .STEP_NS      (STEP_NS)
    ) load (
        .pwr_en (pwr_en),
        .load_a (load_a)
    );

    canceller_current_model #(
        .DELAY_NS      (DELAY_NS),
        .RISE_NS       (RISE_NS),
        .HELD_MA       (HELD_MA),
        .TURNOFF_NS    (TURNOFF_NS),
        .RAMP_DELAY_NS (RAMP_DELAY_NS),
        .REPLICA_RATIO (REPLICA_RATIO),
        .IDLE_VDDH_UA  (IDLE_VDDH_UA),
        .STEP_NS       (STEP_NS)
    ) canceller (
        .inject (inject),
        .out_a  (out_a),
        .vddh_a (vddh_a)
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
    ) network (
        .load_a      (load_a),
        .out_a       (out_a),
        .vddh_a      (vddh_a),
        .rail_v      (rail_v),
        .vddh_rail_v (vddh_rail_v)
    );

endmodule
