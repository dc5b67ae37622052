// Real-number model of plural_harvest for chip simulation
//
// Each bank state is a Thevenin source whose open-circuit voltage grows
// linearly with the port amplitude, and the port power is a shunt loss (a
// power of the amplitude) plus the power that source delivers. TAP, the sensed node, is linear in the
// amplitude and the output current of the state, and four behavioural Schmitt
// triggers on it feed the control logic of the macro itself (ctrl_logic).
// Banks leave after t_leave and return after their own slower return time,
// as the enable drivers do, and VOUT follows its settled value with the time
// constant of the output capacitance and the source and load in parallel.
//
// Limits: VOUT is a mean with no ripple, and the port is a power with no
// reactance, harmonics or reflection (a source resistance is a plain divider
// with the port's power resistance, no coil). The curves are fitted on three
// points a state at one corner, so they extrapolate poorly below about
// 400 mV, where the stages stop conducting, and above 900 mV. Stress, noise,
// mismatch and the slow wells and lines of a bank that is out are not
// modelled.

`timescale 1ns/1ps

`ifndef PH_PARAMS_LOADED
`include "plural_harvest_params.svh"
`endif

module plural_harvest #(
    // S_L: both switched banks in
    parameter real L_VOC0   = `PH_L_VOC0,     // V
    parameter real L_VOCA   = `PH_L_VOCA,     // V/V
    parameter real L_ROUT   = `PH_L_ROUT,     // ohm
    parameter real L_TAP0   = `PH_L_TAP0,     // V
    parameter real L_TAPA   = `PH_L_TAPA,     // V/V
    parameter real L_TAPR   = `PH_L_TAPR,     // ohm
    parameter real L_SHK    = `PH_L_SHK,      // W/V^SHN
    parameter real L_SHN    = `PH_L_SHN,
    // S_M: bank 3 out
    parameter real M_VOC0   = `PH_M_VOC0,
    parameter real M_VOCA   = `PH_M_VOCA,
    parameter real M_ROUT   = `PH_M_ROUT,
    parameter real M_TAP0   = `PH_M_TAP0,
    parameter real M_TAPA   = `PH_M_TAPA,
    parameter real M_TAPR   = `PH_M_TAPR,
    parameter real M_SHK    = `PH_M_SHK,
    parameter real M_SHN    = `PH_M_SHN,
    // S_H: both switched banks out
    parameter real H_VOC0   = `PH_H_VOC0,
    parameter real H_VOCA   = `PH_H_VOCA,
    parameter real H_ROUT   = `PH_H_ROUT,
    parameter real H_TAP0   = `PH_H_TAP0,
    parameter real H_TAPA   = `PH_H_TAPA,
    parameter real H_TAPR   = `PH_H_TAPR,
    parameter real H_SHK    = `PH_H_SHK,
    parameter real H_SHN    = `PH_H_SHN,
    // thresholds at TAP, V
    parameter real B3_RISE_20K = `PH_B3_RISE_20K,
    parameter real B3_FALL_20K = `PH_B3_FALL_20K,
    parameter real B2_RISE_20K = `PH_B2_RISE_20K,
    parameter real B2_FALL_20K = `PH_B2_FALL_20K,
    parameter real B3_RISE_5K  = `PH_B3_RISE_5K,
    parameter real B3_FALL_5K  = `PH_B3_FALL_5K,
    parameter real B2_RISE_5K  = `PH_B2_RISE_5K,
    parameter real B2_FALL_5K  = `PH_B2_FALL_5K,
    // output capacitance, enable delays, control supply
    parameter real COUT      = `PH_COUT,      // F
    parameter real T_LEAVE   = `PH_T_LEAVE,   // ns
    parameter real T_RETURN2 = `PH_T_RETURN2, // ns
    parameter real T_RETURN3 = `PH_T_RETURN3, // ns
    parameter real VDD_MIN   = `PH_VDD_MIN,   // V
    // With RSOURCE = 0, rf_amp is the amplitude at the port. Otherwise it is
    // the open-circuit amplitude of a source of this differential resistance.
    parameter real RSOURCE   = 0.0,           // ohm
    parameter real STEP      = 5.0            // ns
) (
    input  real        rf_amp,    // differential peak at the port (or source), V
    input  logic       range_5k,
    input  logic       rst_n,
    input  real        vdd,
    input  real        rload,     // ohm
    output real        vout,
    output real        tap,
    output real        pin,       // port power, W
    output logic [1:0] state      // {STATE1, STATE0}, high = bank in
);

    logic b2_20k, b3_20k, b2_5k, b3_5k;
    logic on_20k, on_5k, rst, sel2, sel3, out2, out3;
    logic bank2_in, bank3_in;
    real  wait2, wait3;
    logic powered;

    ctrl_logic logic_core (
        .b2_20k(b2_20k), .b3_20k(b3_20k), .b2_5k(b2_5k), .b3_5k(b3_5k),
        .range_5k(range_5k), .rst_n(rst_n),
        .on_20k(on_20k), .on_5k(on_5k), .rst(rst),
        .sel2(sel2), .sel3(sel3), .out2(out2), .out3(out3)
    );

    // A reset or starved trigger holds its output low.
    function automatic logic schmitt(input logic now, input real level,
                                     input real rise, input real fall,
                                     input logic enabled, input logic reset);
        if (reset === 1'b1 || enabled === 1'b0)
            return 1'b0;
        if (enabled !== 1'b1 || reset !== 1'b0)
            return 1'bx;
        if (level > rise)
            return 1'b1;
        if (level < fall)
            return 1'b0;
        return now;
    endfunction

    // An enable follows its decision after the driver's delay: a bank
    // leaves in tens of ns and returns through the shared pull-up limit.
    function automatic real settle_time(input logic decision, input real t_return);
        return decision === 1'b1 ? t_return : T_LEAVE;
    endfunction

    // One enable driver: the bank takes its decision once the decision has
    // stood for the driver's delay, and a change back restarts the count.
    task automatic follow(input logic decision, input real t_return,
                          inout logic bank_in, inout real waited);
        if (decision === bank_in) begin
            waited = 0.0;
        end else begin
            waited = waited + STEP;
            if (waited >= settle_time(decision, t_return))
                bank_in = decision;
        end
    endtask

    real voc0, voc_slope, rout, tap0, tap_slope, tap_r, shunt_k, shunt_n;
    real voc, ichain, v_settled, tau, amplitude, rport;

    initial begin
        vout = 0.0;
        tap = 0.0;
        pin = 0.0;
        amplitude = 0.0;
        wait2 = 0.0;
        wait3 = 0.0;
    end

    always #(STEP) begin
        powered = vdd > VDD_MIN;
        // port amplitude, through the source from the last step's port resistance
        rport = pin > 0.0 ? amplitude * amplitude / (2.0 * pin) : 1e9;
        amplitude = rf_amp > 0.0 ? rf_amp * rport / (rport + RSOURCE) : 0.0;

        // state of the conversion, by the switch enables
        if (bank3_in === 1'b1 && bank2_in === 1'b1) begin
            voc0 = L_VOC0; voc_slope = L_VOCA; rout = L_ROUT;
            tap0 = L_TAP0; tap_slope = L_TAPA; tap_r = L_TAPR;
            shunt_k = L_SHK; shunt_n = L_SHN;
        end else if (bank2_in === 1'b1) begin
            voc0 = M_VOC0; voc_slope = M_VOCA; rout = M_ROUT;
            tap0 = M_TAP0; tap_slope = M_TAPA; tap_r = M_TAPR;
            shunt_k = M_SHK; shunt_n = M_SHN;
        end else begin
            voc0 = H_VOC0; voc_slope = H_VOCA; rout = H_ROUT;
            tap0 = H_TAP0; tap_slope = H_TAPA; tap_r = H_TAPR;
            shunt_k = H_SHK; shunt_n = H_SHN;
        end

        // Thevenin source into the load
        voc = voc0 + voc_slope * amplitude;
        if (voc < 0.0)
            voc = 0.0;
        v_settled = voc * rload / (rload + rout);
        tau = 1e9 * COUT * rout * rload / (rout + rload);
        vout = vout + (v_settled - vout) * (1.0 - $exp(-STEP / tau));

        // The chain's own current loads TAP and the port, not the load's:
        // after a bank leaves, the output capacitor carries the load for a
        // while and TAP rises instead of dipping under its falling threshold.
        ichain = (voc - vout) / rout;
        if (ichain < 0.0)
            ichain = 0.0;

        // sensed node and port power
        tap = tap0 + tap_slope * amplitude - tap_r * ichain;
        if (tap < 0.0)
            tap = 0.0;
        pin = amplitude > 0.0 ? shunt_k * $pow(amplitude, shunt_n) + voc * ichain : 0.0;

        // triggers
        b3_20k = schmitt(b3_20k, tap, B3_RISE_20K, B3_FALL_20K, powered ? on_20k : 1'b0, rst);
        b2_20k = schmitt(b2_20k, tap, B2_RISE_20K, B2_FALL_20K, powered ? on_20k : 1'b0, rst);
        b3_5k  = schmitt(b3_5k,  tap, B3_RISE_5K,  B3_FALL_5K,  powered ? on_5k  : 1'b0, rst);
        b2_5k  = schmitt(b2_5k,  tap, B2_RISE_5K,  B2_FALL_5K,  powered ? on_5k  : 1'b0, rst);

        // enable drivers, every bank out without the control supply
        if (!powered) begin
            bank2_in = 1'b0;
            bank3_in = 1'b0;
            wait2 = 0.0;
            wait3 = 0.0;
        end else begin
            follow(sel2, T_RETURN2, bank2_in, wait2);
            follow(sel3, T_RETURN3, bank3_in, wait3);
        end

        state = powered ? {bank3_in, bank2_in} : 2'b00;
    end

endmodule
