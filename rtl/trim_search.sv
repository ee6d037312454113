// ============================================================================
// trim_search.sv
// Binary search of the 7-bit DAC trim code
// ============================================================================

`timescale 1ns / 1ps

module trim_search #(
    parameter int unsigned STARTUP_CYCLES = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       raw_bit,
    output logic [6:0] code,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Step timing
    // ------------------------------------------------------------------------

    // Three settling cycles: the bit register delays every bit by one
    // cycle, so the first bit counted is still the one decided two cycles
    // after the code changed.
    localparam logic [3:0] SETTLE_LAST = 4'd2;
    localparam logic [3:0] COUNT_LAST  = 4'd15;
    localparam logic [4:0] MAJORITY    = 5'd8;
    localparam logic [6:0] FIRST_TRIAL = 7'b100_0000;

    // The DAC bias needs up to 9 us after iref to settle, so the first step
    // waits STARTUP_CYCLES after reset with the code at mid-code.
    localparam int unsigned WAIT_BITS = (STARTUP_CYCLES > 1) ? $clog2(STARTUP_CYCLES) : 1;
    localparam logic [WAIT_BITS-1:0] WAIT_LAST =
        (STARTUP_CYCLES > 0) ? WAIT_BITS'(STARTUP_CYCLES - 1) : '0;

    typedef enum logic [1:0] {
        STARTUP,
        SETTLE,
        COUNT,
        FINISHED
    } state_t;

    localparam state_t FIRST_STATE = (STARTUP_CYCLES > 0) ? STARTUP : SETTLE;

    state_t               state;
    logic [WAIT_BITS-1:0] wait_count;
    logic [3:0]           cycle;
    logic [4:0]           ones;
    logic [6:0]           trial;

    logic [4:0]           tally;
    logic [6:0]           kept;

    logic                 gated_clk;
    logic                 running;
    logic                 sampled_bit;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // Every flop stops once done is set. The enable is the inverted done
    // flop, which the asynchronous reset makes known before the first edge.
    assign running = ~done;

    sg13g2_lgcp_1 clock_gate (
        .CLK  (clk),
        .GATE (running),
        .GCLK (gated_clk)
    );

    // ------------------------------------------------------------------------
    // Bit register
    // ------------------------------------------------------------------------

    // raw_bit may settle as late as 4.0 ns after the edge, so it passes
    // through one flop before the tally and comparison.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            sampled_bit <= 1'b0;
        else
            sampled_bit <= raw_bit;
    end

    // ------------------------------------------------------------------------
    // Decision on the last sample
    // ------------------------------------------------------------------------

    // The sixteenth bit joins the tally straight from its register, so a
    // step decides on the edge after that bit is registered, 19 cycles in all.
    assign tally = ones + {4'd0, sampled_bit};
    assign kept  = (tally > MAJORITY) ? (code & ~trial) : code;

    // ------------------------------------------------------------------------
    // Search state machine
    // ------------------------------------------------------------------------

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= FIRST_STATE;
            wait_count <= '0;
            cycle      <= 4'd0;
            ones       <= 5'd0;
            trial      <= FIRST_TRIAL;
            code       <= FIRST_TRIAL;
            done       <= 1'b0;
        end else begin
            case (state)
                STARTUP: begin
                    if (wait_count == WAIT_LAST) begin
                        state <= SETTLE;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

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
