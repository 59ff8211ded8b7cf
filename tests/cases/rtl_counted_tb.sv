// ----------------------------------------------------------------------------
// rtl_counted_tb.sv  bench output with two failures, counted right
// ----------------------------------------------------------------------------
`timescale 1us / 1us
module rtl_counted_tb;
    initial begin
        $display("PASS  first");
        $display("FAIL  second  (detail)");
        $display("FAIL  third  (detail)");
        $display("failures = 2");
        $finish;
    end
endmodule
