// Truth table of ctrl_logic over all 64 input codes, for make gates to compare
// the generated gates against
module ctrl_logic_table;
    logic [5:0] code;
    logic on_20k, on_5k, rst, sel2, sel3, out2, out3;

    ctrl_logic dut (
        .b2_20k(code[0]), .b3_20k(code[1]), .b2_5k(code[2]), .b3_5k(code[3]),
        .range_5k(code[4]), .rst_n(code[5]),
        .on_20k, .on_5k, .rst, .sel2, .sel3, .out2, .out3
    );

    initial begin
        for (int value = 0; value < 64; value++) begin
            code = value[5:0];
            #1;
            $display("b2_20k %b b3_20k %b b2_5k %b b3_5k %b range_5k %b rst_n %b on_20k %b on_5k %b rst %b sel2 %b sel3 %b out2 %b out3 %b",
                code[0], code[1], code[2], code[3], code[4], code[5],
                on_20k, on_5k, rst, sel2, sel3, out2, out3);
        end
        $finish;
    end
endmodule
