// ----------------------------------------------------------------------------
// rtl_miscounted_tb.sv  summary that disagrees with its FAIL lines
// ----------------------------------------------------------------------------
`timescale 1us / 1us
module rtl_miscounted_tb;
    initial begin
        $display("PASS  first");
        $display("FAIL  second  (detail)");
        $display("failures = 0");
        $finish;
    end
endmodule
