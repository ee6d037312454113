// ============================================================================
// model_search.sv
// Trim search on the real-number model, then a raw stream
// ============================================================================

`timescale 1ns / 1ps

module model_search #(
    parameter int unsigned STARTUP_CYCLES = 4096
);

    localparam int SEARCH_CYCLES = 126;
    localparam int CYCLE_LIMIT   = STARTUP_CYCLES + 2 * SEARCH_CYCLES;
    localparam int RESET_CYCLES  = 2;

    logic       clk;
    logic       rst_n;
    logic       raw_bit;
    logic       raw_bitb;
    logic [6:0] code;
    logic       done;

    model_loop #(.STARTUP_CYCLES(STARTUP_CYCLES)) loop (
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
    // Raw-bit file
    // ------------------------------------------------------------------------

    integer     raw_file;
    logic [7:0] packed_bits;
    integer     packed_count;

    task automatic open_raw_file(input string path, input integer count);
        raw_file = $fopen(path, "wb");
        if (raw_file == 0)
            $fatal(1, "model_search: cannot open %0s", path);
        $fwrite(raw_file, "RAWBITS 1 count=%0d\n", count);
        packed_bits  = 8'd0;
        packed_count = 0;
    endtask

    // Bits are packed MSB first.
    task automatic write_raw_bit(input logic value);
        packed_bits  = packed_bits | ({7'd0, value} << (7 - packed_count));
        packed_count = packed_count + 1;
        if (packed_count == 8) begin
            $fwrite(raw_file, "%c", packed_bits);
            packed_bits  = 8'd0;
            packed_count = 0;
        end
    endtask

    task automatic close_raw_file;
        if (packed_count > 0)
            $fwrite(raw_file, "%c", packed_bits);
        $fclose(raw_file);
    endtask

    // ------------------------------------------------------------------------
    // Search and stream
    // ------------------------------------------------------------------------

    integer stream;
    string  raw_path;
    logic   to_file;
    integer cycles;
    integer final_code;
    integer misses_before;
    integer ones;
    integer index;
    real    p1;

    initial begin
        stream   = 0;
        raw_path = "";
        void'($value$plusargs("stream=%d", stream));
        to_file  = $value$plusargs("rawfile=%s", raw_path) != 0;
        if (stream < 0)
            $fatal(1, "model_search: +stream=%0d is negative", stream);

        // Reset from power-up, released on a falling edge
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // Search
        cycles = 0;
        while (done !== 1'b1) begin
            if (cycles >= CYCLE_LIMIT)
                $fatal(1, "model_search: done did not rise within %0d cycles", CYCLE_LIMIT);
            @(posedge clk);
            #1;
            cycles = cycles + 1;
        end
        final_code = code;

        // Stream. The done edge still decides at the last trial code, so the
        // stream starts with the decision of the next edge.
        if (to_file)
            open_raw_file(raw_path, stream);
        misses_before = loop.model.misses;
        ones          = 0;
        for (index = 0; index < stream; index++) begin
            @(posedge clk);
            @(negedge clk);
            #0.1;
            if (raw_bit !== 1'b0 && raw_bit !== 1'b1)
                $fatal(1, "model_search: unknown raw bit %0d of the stream", index);
            ones = ones + raw_bit;
            if (to_file)
                write_raw_bit(raw_bit);
        end
        if (to_file)
            close_raw_file();

        // Figures
        p1 = loop.model.p_one(final_code);
        $display("model_code = %0d", final_code);
        $display("model_peak_code = %0d", loop.model.peak_code());
        $display("model_search_cycles = %0d", cycles);
        $display("model_misses = %0d", loop.model.misses - misses_before);
        $display("model_ones = %0d", ones);
        $display("model_p1 = %.7f", p1);
        $display("model_min_entropy = %.6f", loop.model.min_entropy(p1));
        $finish(0);
    end

endmodule
