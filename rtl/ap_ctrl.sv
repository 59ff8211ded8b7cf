// ----------------------------------------------------------------------------
// ap_ctrl.sv  sequencer and offset search of the projection channel
// ----------------------------------------------------------------------------
`timescale 1us / 1us
`default_nettype none

module ap_ctrl #(
    parameter int WINDOW_TICKS = 400,
    parameter int ZERO_TICKS   = 2,
    parameter int SCAN_STEPS   = 4
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       trim,
    input  wire       sample,
    input  wire       cmp,
    output logic      zero,
    output logic      cal,
    output logic      strobe,
    output logic [7:0] code,
    output logic      busy,
    output logic      done,
    output logic      sign,
    output logic      trim_error
);

    localparam logic [8:0] ZERO_LAST   = 9'(ZERO_TICKS - 1);
    localparam logic [8:0] WINDOW_LAST = 9'(WINDOW_TICKS - 1);
    localparam logic [8:0] HALF_LAST   = 9'(WINDOW_TICKS / 2 - 1);
    localparam logic [2:0] STEP_LAST   = 3'(SCAN_STEPS);

    // sequencer states
    typedef enum logic [1:0] {IDLE, WINDOW, HOLD, TRIM} state_t;

    // phases of one window
    typedef enum logic [1:0] {PH_ZERO, PH_INTEGRATE, PH_STROBE} phase_t;

    // search stages
    typedef enum logic [1:0] {SAR, CHECK, SCAN, MIDPOINT} stage_t;

    state_t      state;
    phase_t      phase;
    stage_t      stage;
    logic [8:0]  ticks;
    logic [2:0]  bit_index;
    logic [2:0]  steps;
    logic        first_sign;
    logic [7:0]  low_code;
    logic        sampling;

    // reset synchroniser
    logic [1:0]  reset_sync;
    logic        rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // request synchronisers and rising edges, bits {sample, trim, start}
    logic [2:0]  request_meta;
    logic [2:0]  request_sync;
    logic [2:0]  request_last;
    logic [2:0]  request_rise;
    logic        start_request;
    logic        trim_request;
    logic        sample_request;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            request_meta <= '0;
            request_sync <= '0;
            request_last <= '0;
        end else begin
            request_meta <= {sample, trim, start};
            request_sync <= request_meta;
            request_last <= request_sync;
        end
    end

    assign request_rise   = request_sync & ~request_last;
    assign start_request  = request_rise[0];
    assign trim_request   = request_rise[1];
    assign sample_request = request_rise[2];

    // The comparator settles inside its strobe tick and holds its decision,
    // and cmp is read only at the end of that tick, so it is not synchronised.
    logic read_high;
    assign read_high = cmp;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= IDLE;
            phase      <= PH_ZERO;
            stage      <= SAR;
            ticks      <= '0;
            bit_index  <= 3'd7;
            steps      <= '0;
            first_sign <= 1'b0;
            low_code   <= 8'd0;
            sampling   <= 1'b0;
            zero       <= 1'b1;
            cal        <= 1'b1;
            strobe     <= 1'b0;
            code       <= 8'd128;
            busy       <= 1'b0;
            done       <= 1'b0;
            sign       <= 1'b0;
            trim_error <= 1'b0;
        end else begin
            // sample strobe, outside a trim
            if (sampling) begin
                strobe   <= 1'b0;
                sampling <= 1'b0;
                sign     <= cmp;
            end else if (sample_request && state != TRIM) begin
                strobe   <= 1'b1;
                sampling <= 1'b1;
            end

            case (state)
                IDLE, HOLD: begin
                    if (trim_request) begin
                        state      <= TRIM;
                        stage      <= SAR;
                        phase      <= PH_ZERO;
                        bit_index  <= 3'd7;
                        code       <= 8'd128;
                        steps      <= '0;
                        ticks      <= '0;
                        zero       <= 1'b1;
                        cal        <= 1'b1;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        trim_error <= 1'b0;
                        strobe     <= 1'b0;
                        sampling   <= 1'b0;
                    end else if (start_request) begin
                        state <= WINDOW;
                        phase <= PH_ZERO;
                        ticks <= '0;
                        zero  <= 1'b1;
                        busy  <= 1'b1;
                        done  <= 1'b0;
                    end
                end

                // one measurement window
                WINDOW: begin
                    ticks <= ticks + 1'b1;
                    if (phase == PH_ZERO && ticks == ZERO_LAST) begin
                        phase <= PH_INTEGRATE;
                        ticks <= '0;
                        zero  <= 1'b0;
                        cal   <= 1'b0;
                    end else if (phase == PH_INTEGRATE && ticks == WINDOW_LAST) begin
                        state <= HOLD;
                        cal   <= 1'b1;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                    end
                end

                // offset search, one window a trial
                TRIM: begin
                    ticks <= ticks + 1'b1;
                    case (phase)
                        PH_ZERO: if (ticks == ZERO_LAST) begin
                            phase <= PH_INTEGRATE;
                            ticks <= '0;
                            zero  <= 1'b0;
                        end
                        PH_INTEGRATE: begin
                            if (stage == MIDPOINT && ticks == HALF_LAST)
                                code <= low_code + 8'd1;
                            if (ticks == WINDOW_LAST) begin
                                phase  <= PH_STROBE;
                                ticks  <= '0;
                                strobe <= 1'b1;
                            end
                        end
                        default: begin
                            // decision at the end of the strobe tick
                            strobe <= 1'b0;
                            phase  <= PH_ZERO;
                            ticks  <= '0;
                            zero   <= 1'b1;
                            case (stage)
                                SAR: begin
                                    // a higher code raises outp - outn
                                    if (read_high)
                                        code[bit_index] <= 1'b0;
                                    if (bit_index == 3'd0) begin
                                        stage <= CHECK;
                                    end else begin
                                        code[bit_index - 3'd1] <= 1'b1;
                                        bit_index <= bit_index - 3'd1;
                                    end
                                end
                                CHECK: begin
                                    first_sign <= read_high;
                                    stage      <= SCAN;
                                    steps      <= 3'd1;
                                    if (read_high ? code == 8'd0 : code == 8'd255)
                                        finish_error();
                                    else
                                        code <= read_high ? code - 8'd1 : code + 8'd1;
                                end
                                SCAN: begin
                                    if (read_high != first_sign) begin
                                        stage    <= MIDPOINT;
                                        low_code <= read_high ? code - 8'd1 : code;
                                        code     <= read_high ? code - 8'd1 : code;
                                    end else if (steps == STEP_LAST
                                                 || (read_high ? code == 8'd0 : code == 8'd255)) begin
                                        finish_error();
                                    end else begin
                                        steps <= steps + 3'd1;
                                        code  <= read_high ? code - 8'd1 : code + 8'd1;
                                    end
                                end
                                default: begin
                                    // midpoint high: the lower code is nearer to zero
                                    code  <= read_high ? low_code : low_code + 8'd1;
                                    state <= IDLE;
                                    busy  <= 1'b0;
                                    done  <= 1'b1;
                                end
                            endcase
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

    task automatic finish_error();
        state      <= IDLE;
        busy       <= 1'b0;
        done       <= 1'b1;
        trim_error <= 1'b1;
    endtask

endmodule

`default_nettype wire
