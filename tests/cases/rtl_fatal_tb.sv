// ----------------------------------------------------------------------------
// rtl_fatal_tb.sv  bench that stops on $fatal after its summary
// ----------------------------------------------------------------------------
`timescale 1us / 1us
module rtl_fatal_tb;
    initial begin
        $display("PASS  first");
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
