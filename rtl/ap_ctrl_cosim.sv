// ----------------------------------------------------------------------------
// ap_ctrl_cosim.sv  co-simulated top: the sequence and its look-ahead copy
// ----------------------------------------------------------------------------
`timescale 1us / 1us
`default_nettype none

// ap_ctrl_cosim: the co-simulated top, one input vector and one output vector,
// because the co-simulation bridge maps a port list by position.
//
// ngspice stops ("timestep too small") when a bridged logic edge reaches the
// channel after a long analog step, and runs through the same edge when the
// steps just before it are short (design failures, note 19). A look-ahead copy
// of the sequence, clocked 1 us before the main copy and fed the same
// comparator line, toggles the last output line, pre, whenever its outputs
// change. pre drives nothing in the channel; its bridge edge makes the analog
// steps short for the microsecond before the main copy's change.
module ap_ctrl_cosim #(
    parameter int SEQUENCE = 0
) (
    input  wire  [0:0]  din,
    output logic [19:0] dout
);

    logic        clk;
    logic        clk_early;
    logic        pre;
    logic [18:0] main_out;
    logic [18:0] look_out;

    initial begin
        clk = 1'b0;
        pre = 1'b0;
    end
    always #500 clk = ~clk;

    initial begin
        clk_early = 1'b0;
        #499;
        forever begin
            clk_early = ~clk_early;
            #500;
        end
    end

    ap_ctrl_seq #(.SEQUENCE(SEQUENCE)) main_seq (.clk(clk),       .din(din), .dout(main_out));
    ap_ctrl_seq #(.SEQUENCE(SEQUENCE)) look_seq (.clk(clk_early), .din(din), .dout(look_out));

    always @(look_out) pre = ~pre;

    assign dout = {main_out, pre};

endmodule

`default_nettype wire
