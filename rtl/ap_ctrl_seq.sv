// ----------------------------------------------------------------------------
// ap_ctrl_seq.sv  ap_ctrl with the MCU's requests on one tick
// ----------------------------------------------------------------------------
`timescale 1us / 1us
`default_nettype none

// ap_ctrl_seq: ap_ctrl and the MCU's requests on one tick. The tick and the
// requests are made here rather than in the deck: an analog clock edge costs
// about thirty timepoints.
module ap_ctrl_seq #(
    parameter int SEQUENCE = 0
) (
    input  wire         clk,
    input  wire  [0:0]  din,
    output logic [18:0] dout
);

    // sequence 0: trim, a window at the chosen code, a comparator ramp
    // sequence 1: trim, then 8 windows at input phases 45 degrees apart
    localparam int RESET_TICKS  = 5;
    localparam int TRIM_TICK    = 20;
    localparam int FIRST_WINDOW = 5700;
    localparam int WINDOW_SPAN  = 425;
    localparam int RAMP_WINDOW  = 6150;
    localparam int LEAD_TICKS   = 3;
    localparam int READ_TICK    = 412;
    localparam int RAMP_TURN    = 8;
    localparam int RAMP_END     = 24;

    // ap_ctrl acts on a request two ticks after it rises, behind its
    // synchroniser, so every request leaves that much early and the channel
    // sees each step of the sequence on the same tick as before.
    localparam int SYNC_TICKS   = 2;

    logic        rst_n;
    logic        start;
    logic        trim;
    logic        sample;
    logic        basis;
    logic        mark;
    logic        ramp_up;
    logic        ramp_down;
    int          tick;
    int          request_tick;

    logic        zero, cal, strobe, busy, done, sign, trim_error;
    logic [7:0]  code;

    ap_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .start      (start),
        .trim       (trim),
        .sample     (sample),
        .cmp        (din[0]),
        .zero       (zero),
        .cal        (cal),
        .strobe     (strobe),
        .code       (code),
        .busy       (busy),
        .done       (done),
        .sign       (sign),
        .trim_error (trim_error)
    );

    // window number and tick within its integration
    int window_index;
    int window_tick;
    assign request_tick = tick + SYNC_TICKS;
    always_comb begin
        window_index = -1;
        window_tick  = -1;
        if (SEQUENCE == 1 && tick >= FIRST_WINDOW) begin
            window_index = (tick - FIRST_WINDOW) / WINDOW_SPAN;
            window_tick  = (tick - FIRST_WINDOW) % WINDOW_SPAN - LEAD_TICKS;
            if (window_index > 7) window_index = -1;
        end
        if (SEQUENCE == 0 && tick >= RAMP_WINDOW) begin
            window_index = 0;
            window_tick  = tick - RAMP_WINDOW - LEAD_TICKS;
        end
    end

    // MCU requests
    initial begin
        tick      = 0;
        rst_n     = 1'b0;
        start     = 1'b0;
        trim      = 1'b0;
        sample    = 1'b0;
        basis     = 1'b1;
        mark      = 1'b0;
        ramp_up   = 1'b0;
        ramp_down = 1'b0;
    end

    always @(posedge clk) begin
        tick   <= tick + 1;
        rst_n  <= tick >= RESET_TICKS;
        trim   <= request_tick == TRIM_TICK;
        start  <= 1'b0;
        sample <= 1'b0;
        mark   <= 1'b0;

        if (SEQUENCE == 1) begin
            if (request_tick >= FIRST_WINDOW && (request_tick - FIRST_WINDOW) % WINDOW_SPAN == 0
                && (request_tick - FIRST_WINDOW) / WINDOW_SPAN <= 7)
                start <= 1'b1;
            if (window_index >= 0 && window_tick >= 0 && window_tick < 400)
                basis <= (window_tick % 200) < 100;
            if (window_index >= 0 && window_tick == READ_TICK)
                mark <= 1'b1;
        end else begin
            if (request_tick == FIRST_WINDOW || request_tick == RAMP_WINDOW)
                start <= 1'b1;
            if (tick == FIRST_WINDOW + READ_TICK + LEAD_TICKS)
                mark <= 1'b1;
            if (window_index == 0 && window_tick + SYNC_TICKS >= RAMP_TURN
                && window_tick + SYNC_TICKS < RAMP_END)
                sample <= window_tick[0] == 1'b0;
            if (window_index == 0 && window_tick >= 0 && window_tick < RAMP_END) begin
                ramp_down <= window_tick < RAMP_TURN;
                ramp_up   <= window_tick >= RAMP_TURN;
            end else begin
                ramp_down <= 1'b0;
                ramp_up   <= 1'b0;
            end
        end
    end

    // Lines that rest high after reset leave inverted and pass a kit inverter
    // in the deck. The bridge holds every output low until the first accepted
    // timestep, so the operating point at time zero is then already idle.
    // Under Verilator every register starts at zero with no reset edge, so the
    // lines are held at that idle pattern until rst_n rises.
    assign dout = rst_n ? {~zero, ~cal, strobe, ~basis, ~code[7], code[6:0],
                           done, trim_error, busy, mark, ramp_up, ramp_down, sign}
                        : 19'd0;

endmodule

`default_nettype wire
