// ============================================================================
// reset_tb.sv
// Unknown outputs of the logic and model after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam int SEARCH_CYCLES = 133;
    localparam int RESET_CYCLES  = 3;
    localparam int AFTER_DONE    = 20;
    localparam int ABORT_CYCLES  = 40;

    logic       clk;
    logic       rst_n;
    logic       raw_bit;
    logic       raw_bitb;
    logic [6:0] code;
    logic       done;

    model_loop loop (
        .clk      (clk),
        .rst_n    (rst_n),
        .raw_bit  (raw_bit),
        .raw_bitb (raw_bitb),
        .code     (code),
        .done     (done)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #2.5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------

    integer unknowns;
    integer instants;

    function automatic integer unknown_bit(input logic value);
        return (value !== 1'b0 && value !== 1'b1) ? 1 : 0;
    endfunction

    task automatic count_unknowns(input string instant, input logic with_model);
        integer index;
        integer found;
        found = unknown_bit(done);
        for (index = 0; index < 7; index++)
            found = found + unknown_bit(code[index]);
        if (with_model)
            found = found + unknown_bit(raw_bit) + unknown_bit(raw_bitb);
        if (found > 0)
            $display("UNKNOWN %0s: %0d bits, code %b done %b raw_bit %b raw_bitb %b",
                     instant, found, code, done, raw_bit, raw_bitb);
        unknowns = unknowns + found;
        instants = instants + 1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    integer wait_cycles;
    integer cycle;

    initial begin
        unknowns    = 0;
        instants    = 0;
        wait_cycles = loop.STARTUP_CYCLES;

        // Power-up, every flop and the model's slave unknown
        #0.2;
        $display("power-up: code %b done %b raw_bit %b raw_bitb %b", code, done, raw_bit, raw_bitb);

        // Asynchronous reset ahead of the first clock edge
        #0.3 rst_n = 1'b0;
        #0.1 count_unknowns("at reset assertion", 1'b0);
        @(posedge clk);
        #0.1 count_unknowns("first rising edge in reset", 1'b0);

        // The model's outputs are known from its first falling edge on.
        for (cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            @(negedge clk);
            #0.1 count_unknowns($sformatf("falling edge %0d in reset", cycle), 1'b1);
            @(posedge clk);
            #0.1 count_unknowns($sformatf("rising edge %0d in reset", cycle + 1), 1'b1);
        end

        // Release on a falling edge, then every cycle through the search
        @(negedge clk);
        rst_n = 1'b1;
        #0.1 count_unknowns("at release", 1'b1);
        for (cycle = 1; cycle <= wait_cycles + SEARCH_CYCLES + AFTER_DONE; cycle++) begin
            @(posedge clk);
            #0.1 count_unknowns($sformatf("rising edge %0d after release", cycle), 1'b1);
            @(negedge clk);
            #0.1 count_unknowns($sformatf("falling edge %0d after release", cycle), 1'b1);
        end

        // A second reset in the middle of a search, asserted between edges
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (wait_cycles + ABORT_CYCLES) @(posedge clk);
        #1.3 rst_n = 1'b0;
        #0.1 count_unknowns("reset mid-search", 1'b1);
        @(negedge clk);
        rst_n = 1'b1;
        for (cycle = 1; cycle <= 4; cycle++) begin
            @(posedge clk);
            #0.1 count_unknowns($sformatf("rising edge %0d after the second release", cycle), 1'b1);
        end

        $display("instants checked %0d", instants);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
