// ============================================================================
// trim_search_tb.sv
// Icarus testbench of trim_search over a case list
// ============================================================================

`timescale 1ns / 1ps

module trim_search_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam int SEARCH_CYCLES = 133;
    localparam int STEP_CYCLES   = 19;
    localparam int SETTLE_CYCLES = 2;
    localparam int WINDOW        = 16;
    localparam int HOLD_CYCLES   = 24;
    localparam int ABORT_CYCLES  = 40;

    logic       clk;
    logic       rst_n;
    logic       raw_bit;
    logic [6:0] code;
    logic       done;

    // STARTUP gives a short start-up wait; without it the default is simulated.
`ifdef STARTUP
    trim_search #(.STARTUP_CYCLES(`STARTUP)) dut (
`else
    trim_search dut (
`endif
        .clk     (clk),
        .rst_n   (rst_n),
        .raw_bit (raw_bit),
        .code    (code),
        .done    (done)
    );

    integer wait_cycles;

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #2.5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Stand-in latch
    // ------------------------------------------------------------------------

    logic [95:0] mode;
    integer      param;
    logic [15:0] lfsr;

    // Raw bit for the given rising edge, counted from 1 after the wait. The
    // logic registers it there and counts it on the next edge, so positions
    // 2 to 17 of a step are counted.
    function automatic logic stand_in(input integer edge_number);
        integer position;
        integer sample;
        position = (edge_number - 1) % STEP_CYCLES;
        sample   = position - SETTLE_CYCLES;
        if (mode == "threshold")
            stand_in = (code > param[6:0]);
        else if (mode == "head")
            stand_in = (sample < 0) || (sample < param);
        else if (mode == "tail")
            stand_in = (sample < 0) || (sample >= WINDOW - param);
        else if (mode == "lfsr")
            stand_in = lfsr[0];
        else
            stand_in = 1'bx;
    endfunction

    // Reduction XOR instead of $isunknown, which Icarus 13 reports wrongly
    // for this concatenation of port nets.
    function automatic logic unknown_outputs();
        unknown_outputs = (^{code, done} === 1'bx);
    endfunction

    function automatic integer code_value();
        code_value = (^code === 1'bx) ? -1 : {25'd0, code};
    endfunction

    // Taps of x^16 + x^14 + x^13 + x^11 + 1
    function automatic logic [15:0] lfsr_next(input logic [15:0] state);
        lfsr_next = {state[0] ^ state[2] ^ state[3] ^ state[5], state[15:1]};
    endfunction

    // ------------------------------------------------------------------------
    // One case
    // ------------------------------------------------------------------------

    integer reset_code;
    integer done_cycle;
    integer final_code;
    integer reset_held;
    integer wait_held;
    integer held;
    integer known;
    integer done_early;

    task automatic run_case;
        integer n;
        integer edge_number;
        integer start_code;

        reset_code = -1;
        done_cycle = -1;
        final_code = -1;
        reset_held = 1;
        wait_held  = 1;
        held       = 1;
        known      = 1;
        done_early = 0;

        // Reset asserted between edges, away from the clock
        @(posedge clk);
        #1.3 rst_n = 1'b0;
        #0.1;
        if (code_value() != 64 || done !== 1'b0)
            reset_held = 0;
        repeat (3) begin
            @(negedge clk);
            raw_bit = ~raw_bit;
            @(posedge clk);
            #0.1;
            if (code_value() != 64 || done !== 1'b0)
                reset_held = 0;
        end

        // Release on a falling edge, then drive each bit half a cycle early
        @(negedge clk);
        lfsr    = param[15:0];
        rst_n   = 1'b1;
        #0.1;
        reset_code = code_value();

        // Start-up wait, search and hold. Ones during the wait would clear
        // bit 6 if they were counted.
        start_code = -1;
        for (n = 1; n <= wait_cycles + SEARCH_CYCLES + HOLD_CYCLES; n = n + 1) begin
            edge_number = n - wait_cycles;
            if (edge_number < 1)
                raw_bit = 1'b1;
            else if (edge_number > SEARCH_CYCLES)
                raw_bit = (edge_number % 3 != 0);
            else begin
                raw_bit = stand_in(edge_number);
                lfsr    = lfsr_next(lfsr);
            end
            @(posedge clk);
            #0.1;
            if (unknown_outputs())
                known = 0;
            if (edge_number < 1 && (code_value() != 64 || done !== 1'b0))
                wait_held = 0;
            if (done === 1'b1 && done_cycle < 0)
                done_cycle = n;
            if (edge_number < SEARCH_CYCLES && done !== 1'b0)
                done_early = 1;
            if (edge_number == SEARCH_CYCLES)
                start_code = code_value();
            if (edge_number > SEARCH_CYCLES && (done !== 1'b1 || code_value() != start_code))
                held = 0;
            @(negedge clk);
        end
        final_code = code_value();

        $display("RESULT mode=%0s param=%0d reset_code=%0d reset_held=%0d wait_held=%0d done_cycle=%0d final=%0d held=%0d known=%0d done_early=%0d",
                 mode, param, reset_code, reset_held, wait_held, done_cycle, final_code, held, known, done_early);
    endtask

    // ------------------------------------------------------------------------
    // Reset in the middle of a search
    // ------------------------------------------------------------------------

    task automatic abort_case;
        integer code_before;
        integer code_after;
        integer done_after;

        @(negedge clk);
        rst_n   = 1'b0;
        raw_bit = 1'b1;
        @(negedge clk);
        rst_n   = 1'b1;
        repeat (wait_cycles + ABORT_CYCLES) @(posedge clk);
        #1.2;
        code_before = code_value();
        rst_n = 1'b0;
        #0.1;
        code_after  = code_value();
        done_after = (done === 1'bx || done === 1'bz) ? -1 : done;
        $display("ABORT cycles=%0d code_before=%0d code_after=%0d done_after=%0d",
                 ABORT_CYCLES, code_before, code_after, done_after);
    endtask

    // ------------------------------------------------------------------------
    // Reset during the start-up wait
    // ------------------------------------------------------------------------

    // A reset halfway through the wait starts the whole wait again.
    task automatic restart_case;
        integer n;
        integer first_part;
        integer done_at;

        first_part = (wait_cycles + 1) / 2;
        done_at    = -1;
        @(negedge clk);
        rst_n   = 1'b0;
        raw_bit = 1'b1;
        @(negedge clk);
        rst_n   = 1'b1;
        repeat (first_part) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        for (n = 1; n <= wait_cycles + SEARCH_CYCLES + 2 && done_at < 0; n = n + 1) begin
            @(posedge clk);
            #0.1;
            if (done === 1'b1)
                done_at = n;
        end
        $display("RESTART after=%0d done_cycle=%0d", first_part, done_at);
    endtask

    // ------------------------------------------------------------------------
    // Case list
    // ------------------------------------------------------------------------

    integer         file;
    integer         fields;
    integer         cases;
    logic [2047:0]  case_path;

    initial begin
        rst_n   = 1'b1;
        raw_bit = 1'b0;
        mode    = "threshold";
        param   = 0;
        lfsr    = 16'h0001;
        cases   = 0;
        wait_cycles = dut.STARTUP_CYCLES;

        if (!$value$plusargs("cases=%s", case_path)) begin
            $display("FATAL no +cases= given");
            $finish;
        end
        file = $fopen(case_path, "r");
        if (file == 0) begin
            $display("FATAL cannot open %0s", case_path);
            $finish;
        end

        // Power-up state, then reset from unknown flops
        #0.5 rst_n = 1'b0;
        #0.1;
        $display("POWERUP code=%0d done=%0d known=%0d", code, done, !unknown_outputs());
        $display("WAIT cycles=%0d", wait_cycles);

        fields = $fscanf(file, "%s %d\n", mode, param);
        while (fields == 2) begin
            run_case();
            cases  = cases + 1;
            fields = $fscanf(file, "%s %d\n", mode, param);
        end
        $fclose(file);

        abort_case();
        restart_case();
        $display("SUMMARY cases=%0d", cases);
        $finish;
    end

endmodule
