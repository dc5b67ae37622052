// Bank decision of plural_harvest. The four Schmitt triggers report whether
// the sensed node is above their thresholds, and RANGE picks the trigger pair
// of its load class while the other pair is starved off. Bank 3 can be in
// only while bank 2 is in, so the macro knows exactly three states (S_L, S_M
// and S_H). RST_N low resets the triggers and holds both banks in.
module ctrl_logic (
    input  logic b2_20k,    // trigger above the bank 2 threshold, 20 kOhm class
    input  logic b3_20k,
    input  logic b2_5k,
    input  logic b3_5k,
    input  logic range_5k,  // RANGE pin, high for the 5 kOhm class
    input  logic rst_n,
    output logic on_20k,    // trigger pair enables
    output logic on_5k,
    output logic rst,       // trigger reset, holds their outputs low
    output logic sel2,      // high while bank 2 is in
    output logic sel3,      // high while bank 3 is in
    output logic out2,      // to the enable drivers, high to take a bank out
    output logic out3
);

    logic above2, above3;

    // class select
    assign on_5k  = range_5k;
    assign on_20k = ~range_5k;
    assign above2 = range_5k ? b2_5k : b2_20k;
    assign above3 = range_5k ? b3_5k : b3_20k;

    // legal states, every bank in under reset
    assign rst  = ~rst_n;
    assign out2 = rst_n & above2;
    assign out3 = rst_n & (above2 | above3);
    assign sel2 = ~out2;
    assign sel3 = ~out3;

endmodule
