// Self-checking bench of the bank decision. The control logic is first run
// through every input vector against its rules. The model is then walked up
// and down in source amplitude in both classes, with reset pulses, and
// every settled state and every state change is checked against the
// thresholds of the parameter include.
`timescale 1ns/1ps

module logic_tb;

    localparam real TOLERANCE = 1e-3;   // V at TAP
    localparam real SETTLE = 8000.0;    // ns, longer than a bank return
    localparam real RESET_HOLD = 6000.0;

    integer failures = 0;
    integer checks = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // control logic alone, every vector
    logic [5:0] vector;
    logic on_20k, on_5k, rst, sel2, sel3, out2, out3;
    logic above2, above3;

    ctrl_logic logic_alone (
        .b2_20k(vector[0]), .b3_20k(vector[1]), .b2_5k(vector[2]), .b3_5k(vector[3]),
        .range_5k(vector[4]), .rst_n(vector[5]),
        .on_20k(on_20k), .on_5k(on_5k), .rst(rst),
        .sel2(sel2), .sel3(sel3), .out2(out2), .out3(out3)
    );

    task automatic check_vectors;
        integer index;
        for (index = 0; index < 64; index++) begin
            vector = index[5:0];
            #10;
            above2 = vector[4] ? vector[2] : vector[0];
            above3 = vector[4] ? vector[3] : vector[1];
            check(on_5k === vector[4] && on_20k === !vector[4], $sformatf("class enables, vector %b", vector));
            check(rst === !vector[5], $sformatf("trigger reset, vector %b", vector));
            check(out2 === !sel2 && out3 === !sel3, $sformatf("drivers against decisions, vector %b", vector));
            check(!(sel3 === 1'b1 && sel2 === 1'b0), $sformatf("illegal state, vector %b", vector));
            if (!vector[5])
                check(sel2 === 1'b1 && sel3 === 1'b1, $sformatf("reset leaves a bank out, vector %b", vector));
            else
                check(sel2 === !above2 && sel3 === !(above2 || above3),
                      $sformatf("decision, vector %b", vector));
        end
    endtask

    // model
    real  rf_amp, vdd, rload;
    logic range_5k, rst_n;
    real  vout, tap, pin;
    logic [1:0] state;

    // Driven through the 50 Ohm of the macro benches' source, because the
    // core alone has no stable state at a fixed port amplitude of 740 mV in
    // the 5 kOhm class (see the design notes), and the rise of the port as
    // bank 2 leaves is what holds the macro there.
    plural_harvest #(.RSOURCE(50.0)) dut (
        .rf_amp(rf_amp), .range_5k(range_5k), .rst_n(rst_n), .vdd(vdd), .rload(rload),
        .vout(vout), .tap(tap), .pin(pin), .state(state)
    );

    // TAP at each change of the state pins
    real tap_at_change;
    logic [1:0] state_before, state_after;
    integer changes = 0;
    always @(state) begin
        tap_at_change = tap;
        state_before = state_after;
        state_after = state;
        changes++;
    end

    function automatic integer banks_in(input logic [1:0] pins);
        case (pins)
            2'b11: return 2;
            2'b01: return 1;
            2'b00: return 0;
            default: return -1;
        endcase
    endfunction

    real rise3, fall3, rise2, fall2;

    // one settled point: legal state, and TAP on the right side of the
    // thresholds that would move it
    task automatic check_settled;
        integer banks;
        banks = banks_in(state);
        check(banks >= 0, $sformatf("illegal or unknown state %b", state));
        case (banks)
            2: check(tap <= rise3 + TOLERANCE, $sformatf("S_L held with TAP %.4f above %.4f", tap, rise3));
            1: check(tap <= rise2 + TOLERANCE && tap >= fall3 - TOLERANCE,
                     $sformatf("S_M held with TAP %.4f outside %.4f to %.4f", tap, fall3, rise2));
            0: check(tap >= fall2 - TOLERANCE, $sformatf("S_H held with TAP %.4f below %.4f", tap, fall2));
            default: ;
        endcase
    endtask

    // one change: in the walk's direction, and at the threshold it passed
    task automatic check_change(input integer direction);
        integer banks_before, banks_after;
        banks_before = banks_in(state_before);
        banks_after = banks_in(state_after);
        if (direction > 0) begin
            check(banks_after < banks_before, $sformatf("bank returns on the rising walk (%b to %b)", state_before, state_after));
            if (banks_after == 1)
                check(tap_at_change >= rise3 - TOLERANCE, $sformatf("bank 3 out at TAP %.4f under %.4f", tap_at_change, rise3));
            if (banks_after == 0)
                check(tap_at_change >= rise2 - TOLERANCE, $sformatf("bank 2 out at TAP %.4f under %.4f", tap_at_change, rise2));
        end else begin
            check(banks_after > banks_before, $sformatf("bank leaves on the falling walk (%b to %b)", state_before, state_after));
            if (banks_after == 1)
                check(tap_at_change <= fall2 + TOLERANCE, $sformatf("bank 2 in at TAP %.4f over %.4f", tap_at_change, fall2));
            if (banks_after == 2)
                check(tap_at_change <= fall3 + TOLERANCE, $sformatf("bank 3 in at TAP %.4f over %.4f", tap_at_change, fall3));
        end
    endtask

    task automatic pulse_reset;
        rst_n = 1'b0;
        #(RESET_HOLD);
        check(state === 2'b11, $sformatf("reset gives state %b, not S_L", state));
        rst_n = 1'b1;
        #(SETTLE);
        check_settled();
    endtask

    // Walk from one amplitude to another in 5 mV steps, checking each step,
    // with a reset pulse at the amplitude given (none if outside the walk).
    task automatic walk(input real from, input real to, input real reset_at);
        integer steps, index, direction, seen;
        real amp;
        direction = to > from ? 1 : -1;
        steps = $rtoi((to - from) * direction / 0.005 + 0.5);
        for (index = 0; index <= steps; index++) begin
            amp = from + direction * 0.005 * index;
            rf_amp = amp;
            seen = changes;
            #(SETTLE);
            if (changes == seen + 1)
                check_change(direction);
            else if (changes > seen + 1)
                check(1'b0, $sformatf("%0d state changes in one 5 mV step", changes - seen));
            check_settled();
            if (amp > reset_at - 0.0025 && amp < reset_at + 0.0025)
                pulse_reset();
        end
    endtask

    task automatic run_class(input logic class_5k, input real load);
        range_5k = class_5k;
        rload = load;
        rise3 = class_5k ? `PH_B3_RISE_5K : `PH_B3_RISE_20K;
        fall3 = class_5k ? `PH_B3_FALL_5K : `PH_B3_FALL_20K;
        rise2 = class_5k ? `PH_B2_RISE_5K : `PH_B2_RISE_20K;
        fall2 = class_5k ? `PH_B2_FALL_5K : `PH_B2_FALL_20K;
        rf_amp = 0.35;
        pulse_reset();
        walk(0.35, 0.95, 0.70);
        check(state === 2'b00, $sformatf("class %b ends the rising walk in %b, not S_H", class_5k, state));
        walk(0.95, 0.35, 0.55);
        check(state === 2'b11, $sformatf("class %b ends the falling walk in %b, not S_L", class_5k, state));
    endtask

    initial begin
        check_vectors();

        vdd = 1.2;
        rst_n = 1'b0;
        rf_amp = 0.0;
        rload = 20e3;
        range_5k = 1'b0;
        run_class(1'b0, 20e3);
        run_class(1'b1, 5e3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
