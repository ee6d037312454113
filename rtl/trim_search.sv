// ============================================================================
// trim_search.sv
// Binary search of the 7-bit DAC trim code
// ============================================================================

`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       raw_bit,
    output logic [6:0] code,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Step timing
    // ------------------------------------------------------------------------

    localparam logic [3:0] SETTLE_LAST = 4'd1;
    localparam logic [3:0] COUNT_LAST  = 4'd15;
    localparam logic [4:0] MAJORITY    = 5'd8;
    localparam logic [6:0] FIRST_TRIAL = 7'b100_0000;

    typedef enum logic [1:0] {
        SETTLE,
        COUNT,
        FINISHED
    } state_t;

    state_t     state;
    logic [3:0] cycle;
    logic [4:0] ones;
    logic [6:0] trial;

    logic [4:0] tally;
    logic [6:0] kept;

    // ------------------------------------------------------------------------
    // Decision on the last sample
    // ------------------------------------------------------------------------

    // The sixteenth bit is added here, so the decision lands on the same
    // edge and each step takes exactly 18 cycles.
    assign tally = ones + {4'd0, raw_bit};
    assign kept  = (tally > MAJORITY) ? (code & ~trial) : code;

    // ------------------------------------------------------------------------
    // Search state machine
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            cycle <= 4'd0;
            ones  <= 5'd0;
            trial <= FIRST_TRIAL;
            code  <= FIRST_TRIAL;
            done  <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (cycle == SETTLE_LAST) begin
                        state <= COUNT;
                        cycle <= 4'd0;
                    end else begin
                        cycle <= cycle + 4'd1;
                    end
                end

                COUNT: begin
                    if (cycle == COUNT_LAST) begin
                        cycle <= 4'd0;
                        ones  <= 5'd0;
                        trial <= trial >> 1;
                        code  <= kept | (trial >> 1);
                        if (trial[0]) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                        end else begin
                            state <= SETTLE;
                        end
                    end else begin
                        cycle <= cycle + 4'd1;
                        ones  <= tally;
                    end
                end

                default: begin
                    state <= FINISHED;
                end
            endcase
        end
    end

endmodule
