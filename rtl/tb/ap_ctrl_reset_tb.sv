// ----------------------------------------------------------------------------
// ap_ctrl_reset_tb.sv  reset test: no unknown output after reset
// ----------------------------------------------------------------------------
`timescale 1us / 1us
`default_nettype none

module ap_ctrl_reset_tb;

    localparam int TICK_US = 1000;
    localparam int MCU_US  = 217;
    localparam int OUTPUTS = 15;

    logic       clk    = 1'b0;
    logic       run    = 1'b0;
    logic       rst_n  = 1'bx;
    logic       start  = 1'bx;
    logic       trim   = 1'bx;
    logic       sample = 1'bx;
    logic       cmp    = 1'bx;
    logic       zero, cal, strobe, busy, done, sign, trim_error;
    logic [7:0] code;

    ap_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .trim       (trim),
        .sample     (sample),
        .cmp        (cmp),
        .zero       (zero),
        .cal        (cal),
        .strobe     (strobe),
        .code       (code),
        .busy       (busy),
        .done       (done),
        .sign       (sign),
        .trim_error (trim_error)
    );

    always #(TICK_US / 2) if (run) clk = ~clk;

    // ------------------------------------------------------------------------
    // Output watch
    // ------------------------------------------------------------------------
    logic [OUTPUTS-1:0] outputs;
    assign outputs = {zero, cal, strobe, code, busy, done, sign, trim_error};

    function automatic string output_name(input int index);
        case (index)
            0:       return "trim_error";
            1:       return "sign";
            2:       return "done";
            3:       return "busy";
            12:      return "strobe";
            13:      return "cal";
            14:      return "zero";
            default: return $sformatf("code[%0d]", index - 4);
        endcase
    endfunction

    bit [OUTPUTS-1:0] unknown = '0;
    string            first_seen [OUTPUTS];
    string            phase = "";

    task automatic look();
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i]    = 1'b1;
                first_seen[i] = $sformatf("%0t us, %s", $time, phase);
            end
        end
    endtask

    task automatic ticks(input int count);
        repeat (count) begin
            @(negedge clk);
            look();
        end
    endtask

    // comparator decisions from a fixed-seed LFSR
    logic [15:0] lfsr = 16'hace1;
    always @(posedge strobe) begin
        #100;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp  = lfsr[0];
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        int count;
        int unknown_outputs;

        // power-up: reset asserted with no clock, every input unknown
        phase = "reset asserted before any clock";
        #100;
        rst_n = 1'b0;
        #1;
        look();

        phase = "clock running in reset, inputs unknown";
        run = 1'b1;
        ticks(4);

        // release with the requests low and cmp still unknown
        phase = "after release";
        start  = 1'b0;
        trim   = 1'b0;
        sample = 1'b0;
        @(negedge clk);
        #(MCU_US);
        rst_n = 1'b1;
        ticks(20);

        // a whole trim on random decisions, then a sample
        phase = "trim after release";
        trim = 1'b1;
        ticks(2);
        trim = 1'b0;
        count = 0;
        ticks(2);
        while (busy === 1'b1 && count < 15 * 403) begin
            ticks(1);
            count = count + 1;
        end
        phase = "sample after the trim";
        sample = 1'b1;
        ticks(2);
        sample = 1'b0;
        ticks(10);

        // reset again in the middle of a window
        phase = "reset asserted in a window";
        start = 1'b1;
        ticks(2);
        start = 1'b0;
        ticks(100);
        #(MCU_US);
        rst_n = 1'b0;
        #1;
        look();
        ticks(3);
        phase = "after the second release";
        #(MCU_US);
        rst_n = 1'b1;
        ticks(10);

        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (unknown[i]) begin
                unknown_outputs = unknown_outputs + 1;
                $display("FAIL  %s unknown at %s", output_name(i), first_seen[i]);
            end else begin
                $display("PASS  %s known throughout", output_name(i));
            end
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
