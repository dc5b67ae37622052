// The model at one point of the efficiency bench: a rising history from
// zero, then 900 mV and back to the same amplitude for the falling history.
`timescale 1ns/1ps

module agreement_tb;

    real  amp_target, load;
    integer class_5k;
    real  rf_amp, vdd, rload;
    logic range_5k, rst_n;
    real  vout, tap, pin;
    logic [1:0] state;

    plural_harvest dut (
        .rf_amp(rf_amp), .range_5k(range_5k), .rst_n(rst_n), .vdd(vdd), .rload(rload),
        .vout(vout), .tap(tap), .pin(pin), .state(state)
    );

    task automatic ramp_to(input real target, input real duration);
        real start;
        integer count;
        start = rf_amp;
        for (count = 1; count <= 1000; count++) begin
            #(duration / 1000.0);
            rf_amp = start + (target - start) * count / 1000.0;
        end
    endtask

    task automatic report(input string history);
        if (pin <= 0.0) begin
            $display("no port power in the %s history", history);
            $fatal(1);
        end
        $display("eff_%s_pct = %.4f", history, 100.0 * vout * vout / rload / pin);
        $display("vout_%s_v = %.5f", history, vout);
        $display("tap_%s_v = %.5f", history, tap);
        $display("state_%s = %0d", history, state);
    endtask

    initial begin
        if (!$value$plusargs("amp=%f", amp_target) || !$value$plusargs("rload=%f", load)
                || !$value$plusargs("range=%d", class_5k)) begin
            $display("usage: +amp=V +rload=OHM +range=0|1");
            $fatal(1);
        end
        rf_amp = 0.0;
        vdd = 1.2;
        rload = load;
        range_5k = class_5k[0];
        rst_n = 1'b0;
        #5000 rst_n = 1'b1;

        ramp_to(amp_target, 20000.0);
        #20000 report("rise");

        ramp_to(0.9, 10000.0);
        #20000;
        ramp_to(amp_target, 10000.0);
        #30000 report("fall");
        $finish;
    end

endmodule
