// ----------------------------------------------------------------------------
// rtl_no_summary_tb.sv  bench output with no summary line
// ----------------------------------------------------------------------------
`timescale 1us / 1us
module rtl_no_summary_tb;
    initial begin
        $display("PASS  first");
        $finish;
    end
endmodule
