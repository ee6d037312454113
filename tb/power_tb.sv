// ============================================================================
// power_tb.sv
// Activity of trim_search while streaming after done
// ============================================================================

`timescale 1ns / 1ps

module power_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam int RESET_CYCLES  = 2;
    localparam int CYCLE_LIMIT   = 8192;
    localparam int QUIET_CYCLES  = 8;
    localparam int STREAM_CYCLES = 2000;

    logic       clk;
    logic       rst_n;
    logic       raw_bit;
    logic       raw_bitb;
    logic [6:0] code;
    logic       done;

    // The synthesised netlist has no parameter, so the default wait is run.
    trim_search search (
        .clk     (clk),
        .rst_n   (rst_n),
        .raw_bit (raw_bit),
        .code    (code),
        .done    (done)
    );

    entropy_model model (
        .clk      (clk),
        .code0    (code[0]),
        .code1    (code[1]),
        .code2    (code[2]),
        .code3    (code[3]),
        .code4    (code[4]),
        .code5    (code[5]),
        .code6    (code[6]),
        .raw_bit  (raw_bit),
        .raw_bitb (raw_bitb)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #2.5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Search, then the dumped stream
    // ------------------------------------------------------------------------

    string  vcd_path;
    integer cycles;
    integer toggles;
    logic   previous;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "power_tb: no +vcd= given");

        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        cycles = 0;
        while (done !== 1'b1) begin
            if (cycles >= CYCLE_LIMIT)
                $fatal(1, "power_tb: done did not rise within %0d cycles", CYCLE_LIMIT);
            @(posedge clk);
            #1;
            cycles = cycles + 1;
        end
        repeat (QUIET_CYCLES) @(posedge clk);

        // The dump opens on a rising edge, so it spans whole cycles. Depth 2
        // takes in the ports of every cell, which OpenSTA reads as pins.
        $dumpfile(vcd_path);
        $dumpvars(2, search);
        toggles  = 0;
        previous = raw_bit;
        repeat (STREAM_CYCLES) begin
            @(posedge clk);
            if (raw_bit !== 1'b0 && raw_bit !== 1'b1)
                $fatal(1, "power_tb: unknown raw bit while streaming");
            toggles  = toggles + (raw_bit != previous);
            previous = raw_bit;
        end
        $dumpflush;

        $display("power_done_cycles = %0d", cycles);
        $display("power_code = %0d", code);
        $display("power_stream_cycles = %0d", STREAM_CYCLES);
        $display("power_raw_bit_toggles = %0d", toggles);
        $finish(0);
    end

endmodule
