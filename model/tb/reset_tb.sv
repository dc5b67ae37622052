// Reset test: the model from power-up, where every trigger and enable is
// unknown, and then many resets with unknown RANGE and random amplitude and
// load. Each output and each logic signal is sampled after the release.
`timescale 1ns/1ps

module reset_tb;

    localparam integer TRIALS = 200;
    localparam real RESET_HOLD = 6000.0;   // ns, longer than a bank return

    integer unknowns = 0;
    integer samples = 0;
    integer seed = 1;

    // control logic alone: reset must dominate unknown inputs
    logic b2_20k, b3_20k, b2_5k, b3_5k, class_alone, reset_alone;
    logic on_20k, on_5k, rst, sel2, sel3, out2, out3;

    ctrl_logic logic_alone (
        .b2_20k(b2_20k), .b3_20k(b3_20k), .b2_5k(b2_5k), .b3_5k(b3_5k),
        .range_5k(class_alone), .rst_n(reset_alone),
        .on_20k(on_20k), .on_5k(on_5k), .rst(rst),
        .sel2(sel2), .sel3(sel3), .out2(out2), .out3(out3)
    );

    // model
    real  rf_amp, vdd, rload;
    logic range_5k, rst_n;
    real  vout, tap, pin;
    logic [1:0] state;

    plural_harvest dut (
        .rf_amp(rf_amp), .range_5k(range_5k), .rst_n(rst_n), .vdd(vdd), .rload(rload),
        .vout(vout), .tap(tap), .pin(pin), .state(state)
    );

    task automatic count(input logic [15:0] bits, input integer width, input string where);
        integer index;
        for (index = 0; index < width; index++) begin
            samples++;
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN at %0t ns: %s bit %0d", $time, where, index);
            end
        end
    endtask

    task automatic count_model(input string where);
        count({state, dut.sel2, dut.sel3, dut.out2, dut.out3, dut.on_20k, dut.on_5k, dut.rst,
               dut.b2_20k, dut.b3_20k, dut.b2_5k, dut.b3_5k}, 13, where);
        samples++;
        if (vout != vout || pin != pin || tap != tap) begin
            unknowns++;
            $display("UNKNOWN at %0t ns: %s, a real output is not a number", $time, where);
        end
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 10001) / 10000.0;
    endfunction

    integer trial;
    logic [3:0] triggers;

    initial begin
        // logic alone, every trigger unknown under reset, then released
        {b2_20k, b3_20k, b2_5k, b3_5k, class_alone} = 5'bxxxxx;
        reset_alone = 1'b0;
        #100 count({rst, sel2, sel3, out2, out3}, 5, "logic alone under reset");
        for (trial = 0; trial < TRIALS; trial++) begin
            {b2_20k, b3_20k, b2_5k, b3_5k, class_alone} = 5'bxxxxx;
            reset_alone = 1'b0;
            #100;
            triggers = $random(seed);
            {b2_20k, b3_20k, b2_5k, b3_5k} = triggers;
            class_alone = $random(seed);
            #100 reset_alone = 1'b1;
            #100 count({on_20k, on_5k, rst, sel2, sel3, out2, out3}, 7, "logic alone after reset");
        end

        // model from power-up, RANGE unknown under reset
        vdd = 1.2;
        rst_n = 1'b0;
        range_5k = 1'bx;
        rf_amp = uniform(0.4, 0.9);
        rload = 20e3;
        for (trial = 0; trial < TRIALS; trial++) begin
            #(RESET_HOLD / 2);
            range_5k = $random(seed);
            rload = range_5k ? 5e3 : 20e3;
            #(RESET_HOLD / 2);
            rst_n = 1'b1;
            #100 count_model("model 100 ns after reset");
            #5000 count_model("model 5 us after reset");
            rf_amp = uniform(0.35, 0.95);
            #10000 count_model("model 10 us after a new amplitude");
            rst_n = 1'b0;
            range_5k = 1'bx;
            rf_amp = uniform(0.35, 0.95);
        end

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
