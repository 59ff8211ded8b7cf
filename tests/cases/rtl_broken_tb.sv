// ----------------------------------------------------------------------------
// rtl_broken_tb.sv  bench that does not compile
// ----------------------------------------------------------------------------
`timescale 1us / 1us
module rtl_broken_tb;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
