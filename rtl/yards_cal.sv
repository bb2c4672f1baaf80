// Offset calibration for the Yards modulator.
//
// RST_N is released asynchronously, so it first passes a two-register
// synchroniser. On the edge after that the logic latches WIN and holds TRIM at
// 100000 for 30 settle cycles, then resolves the trim code from the MSB down
// with one trial of N = 16*2^WIN cycles per bit. A trial sets its bit, sums the
// bitstream with triangle (sinc2) weights w_n = min(n+1, N-n), and clears the
// bit again when the sum exceeds T(N) = 0, 0, 2, 10, because a positive sum
// means too much trim. TRIM is also 100000 in reset, so the loop sees no step
// at release, and CAL_DONE and RES_EN rise with the last decision and hold
// until reset.

`timescale 1ns / 1ps

module yards_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] WIN,
    input  logic       BIT,
    output logic [5:0] TRIM,
    output logic       RES_EN,
    output logic       BS,
    output logic       CAL_DONE
);

    // Two synchroniser edges, the latch edge and 30 settle edges come before
    // the first trial, 33 edges in all.
    localparam int SETTLE_CYCLES = 30;
    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum logic [1:0] {IDLE, SETTLE, TRIAL, DONE} state_t;

    state_t             state;
    logic [1:0]         window;
    logic [6:0]         count;
    logic [2:0]         bit_index;
    logic signed [14:0] sum;

    // Trial length and threshold
    logic [7:0]         length;
    logic [6:0]         half;
    logic signed [14:0] threshold;

    always_comb begin
        length = 8'd16 << window;
        half   = 7'(length >> 1);
        case (window)
            2'd2:    threshold = 15'sd2;
            2'd3:    threshold = 15'sd10;
            default: threshold = 15'sd0;
        endcase
    end

    // Triangle weight of the current sample
    logic [7:0]         weight;
    logic signed [14:0] term;
    logic signed [14:0] next_sum;
    logic               last_sample;

    always_comb begin
        if (count < half)
            weight = 8'(count) + 8'd1;
        else
            weight = length - 8'(count);
        term        = BIT ? 15'(weight) : -15'(weight);
        next_sum    = sum + term;
        last_sample = (8'(count) == length - 8'd1);
    end

    // Reset release
    // Only these two registers see RST_N rise at an arbitrary time. The rest
    // leave IDLE together on an edge after release_sync[1] is set, so a
    // release inside a recovery window cannot split the state from WIN.
    logic [1:0] release_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // Bitstream
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            BS <= 1'b0;
        else
            BS <= BIT;
    end

    // Search
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= IDLE;
            window    <= 2'd0;
            count     <= 7'd0;
            bit_index <= 3'd5;
            sum       <= 15'sd0;
            TRIM      <= MID_CODE;
            RES_EN    <= 1'b0;
            CAL_DONE  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (release_sync[1]) begin
                        window <= WIN;
                        count  <= 7'd0;
                        state  <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (count == 7'(SETTLE_CYCLES - 1)) begin
                        count     <= 7'd0;
                        sum       <= 15'sd0;
                        bit_index <= 3'd5;
                        TRIM      <= MID_CODE;
                        state     <= TRIAL;
                    end else begin
                        count <= count + 7'd1;
                    end
                end

                // The first sample of a trial is the decision made before TRIM
                // changed. Its weight is 1, so it is kept rather than skipped.
                TRIAL: begin
                    if (last_sample) begin
                        if (next_sum > threshold)
                            TRIM[bit_index] <= 1'b0;
                        count <= 7'd0;
                        sum   <= 15'sd0;
                        if (bit_index == 3'd0) begin
                            RES_EN   <= 1'b1;
                            CAL_DONE <= 1'b1;
                            state    <= DONE;
                        end else begin
                            TRIM[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 7'd1;
                        sum   <= next_sum;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
