// ============================================================================
// logic_tb.sv
// Self-checking testbench of trim_search on the model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam int SEARCH_CYCLES   = 133;
    localparam int STEP_CYCLES     = 19;
    localparam int SETTLE_CYCLES   = 3;
    localparam int MAJORITY        = 8;
    localparam int HOLD_CYCLES     = 120;
    localparam int ABORT_CYCLES    = 40;
    localparam int RESET_CYCLES    = 3;
    localparam int QUIET_TOLERANCE = 1;
    localparam int NOISY_TOLERANCE = 2;
    localparam int OFFSET_COUNT    = 9;
    localparam int SIGMA_COUNT     = 3;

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
    // Failure log
    // ------------------------------------------------------------------------

    typedef enum int {
        CHECK_RESET,
        CHECK_WAIT,
        CHECK_TIMING,
        CHECK_DECISION,
        CHECK_SETTLING,
        CHECK_DONE,
        CHECK_HOLD,
        CHECK_CONVERGED,
        CHECK_LEFT_MID,
        CHECK_COUNT
    } check_t;

    integer                 failures;
    string                  case_name;
    logic [CHECK_COUNT-1:0] failed;

    function automatic string check_name(input check_t check);
        case (check)
            CHECK_RESET:     return "reset";
            CHECK_WAIT:      return "start-up wait";
            CHECK_TIMING:    return "step timing";
            CHECK_DECISION:  return "step decision";
            CHECK_SETTLING:  return "settling";
            CHECK_DONE:      return "done timing";
            CHECK_HOLD:      return "hold after done";
            CHECK_CONVERGED: return "convergence";
            CHECK_LEFT_MID:  return "search under way";
            default:         return "unknown check";
        endcase
    endfunction

    // A check is counted once per case, with the cause of its first failure.
    task automatic fail(input check_t check, input string cause);
        if (!failed[check]) begin
            failed[check] = 1'b1;
            failures      = failures + 1;
            $display("FAIL %0s: %0s: %0s", case_name, check_name(check), cause);
        end
    endtask

    function automatic logic known(input logic [6:0] value);
        return (^value !== 1'bx);
    endfunction

    // ------------------------------------------------------------------------
    // Reset between clock edges
    // ------------------------------------------------------------------------

    task automatic apply_reset;
        integer cycle;
        @(posedge clk);
        #1.3 rst_n = 1'b0;
        #0.1;
        if (code !== 7'd64 || done !== 1'b0)
            fail(CHECK_RESET, $sformatf("code %0d done %b at assertion", code, done));
        for (cycle = 1; cycle <= RESET_CYCLES; cycle++) begin
            @(posedge clk);
            #0.1;
            if (code !== 7'd64 || done !== 1'b0)
                fail(CHECK_RESET, $sformatf("code %0d done %b at edge %0d of reset", code, done, cycle));
        end
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Edge-by-edge check against the step sequence
    // ------------------------------------------------------------------------

    // Edge n counts rising edges from the release of reset. The wait ends on
    // edge wait_cycles, step j (0 to 6) then decides on edge wait_cycles +
    // 19 (j + 1). A bit on the pin answers the edge before it and is counted
    // one edge after it is sampled, so the 16 bits of a step are those of
    // its last 16 edges, each taken from the sample of the edge before.
    integer wait_cycles;
    integer final_code;

    task automatic run_edges(input integer last_edge);
        integer     n;
        integer     position;
        integer     step;
        integer     cycle;
        integer     ones;
        logic       sampled;
        logic [6:0] answered;
        logic       held_bit;
        logic [6:0] held_code;
        logic [6:0] older_code;
        logic [6:0] current;
        logic [6:0] updated;
        logic [6:0] expected;
        logic       done_expected;

        ones       = 0;
        final_code = -1;
        held_bit   = 1'bx;
        held_code  = 7'bx;
        older_code = 7'bx;
        for (n = 1; n <= last_edge; n++) begin
            @(posedge clk);
            older_code = held_code;
            held_bit   = sampled;
            held_code  = answered;
            sampled    = raw_bit;
            answered   = loop.model.raw_code;
            current    = code;
            #0.1;
            updated  = code;
            position = n - wait_cycles;

            if (position <= 0) begin
                if (updated !== 7'd64 || done !== 1'b0)
                    fail(CHECK_WAIT, $sformatf("code %0d done %b at edge %0d", updated, done, n));
            end else if (position <= SEARCH_CYCLES) begin
                step  = (position - 1) / STEP_CYCLES;
                cycle = (position - 1) % STEP_CYCLES + 1;
                if (cycle == 1)
                    ones = 0;

                // The bit decided before the counted one must answer the
                // same code, so the DAC has had two cycles on that code.
                if (cycle > SETTLE_CYCLES) begin
                    if (held_bit !== 1'b0 && held_bit !== 1'b1)
                        fail(CHECK_SETTLING, $sformatf("unknown bit counted at edge %0d", n));
                    else if (held_code !== current || older_code !== current)
                        fail(CHECK_SETTLING, $sformatf(
                             "bit counted at edge %0d answers code %0d after code %0d, code in force %0d",
                             n, held_code, older_code, current));
                    ones = ones + held_bit;
                end

                if (cycle == STEP_CYCLES) begin
                    expected = current;
                    if (ones > MAJORITY)
                        expected[6 - step] = 1'b0;
                    if (step < 6)
                        expected[5 - step] = 1'b1;
                    if (updated !== expected)
                        fail(CHECK_DECISION, $sformatf(
                             "step %0d counted %0d ones at code %0d and gave %0d, expected %0d",
                             step, ones, current, updated, expected));
                end else if (updated !== current) begin
                    fail(CHECK_TIMING, $sformatf("code moved from %0d to %0d at edge %0d, cycle %0d of step %0d",
                         current, updated, n, cycle, step));
                end

                done_expected = (position == SEARCH_CYCLES);
                if (done !== done_expected)
                    fail(CHECK_DONE, $sformatf("done %b at edge %0d, %0d edges after the wait",
                         done, n, position));
                if (position == SEARCH_CYCLES)
                    final_code = updated;
            end else begin
                if (updated !== final_code[6:0] || done !== 1'b1)
                    fail(CHECK_HOLD, $sformatf("code %0d done %b at edge %0d, %0d edges after done",
                         updated, done, n, position - SEARCH_CYCLES));
                if (sampled !== 1'b0 && sampled !== 1'b1)
                    fail(CHECK_HOLD, $sformatf("unknown raw bit at edge %0d", n));
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic begin_case(input string name, input real offset_ps, input real sigma_ps);
        case_name       = name;
        failed          = '0;
        loop.model.offset_ps = offset_ps;
        loop.model.sigma_ps  = sigma_ps;
    endtask

    task automatic search_case(input string label, input real offset_ps, input real sigma_ps,
                               input integer tolerance);
        integer peak;
        begin_case($sformatf("%0soffset %0.1f ps, sigma %0.2f ps", label, offset_ps, sigma_ps),
                   offset_ps, sigma_ps);
        apply_reset();
        run_edges(wait_cycles + SEARCH_CYCLES + HOLD_CYCLES);
        peak = loop.model.peak_code();
        $display("%0s: code %0d, peak code %0d", case_name, final_code, peak);
        if (final_code < 0 || final_code - peak > tolerance || peak - final_code > tolerance)
            fail(CHECK_CONVERGED, $sformatf("code %0d, peak code %0d, tolerance %0d",
                 final_code, peak, tolerance));
    endtask

    // Reset lands in step 3, with bits 6 and 5 already decided.
    task automatic abort_case(input real offset_ps);
        begin_case($sformatf("reset mid-search, offset %0.1f ps", offset_ps), offset_ps, 0.0);
        apply_reset();
        run_edges(wait_cycles + ABORT_CYCLES);
        #1;
        if (!known(code) || code == 7'd64 || done !== 1'b0)
            fail(CHECK_LEFT_MID, $sformatf("code %0d done %b before the reset", code, done));
        search_case("search after reset mid-search, ", offset_ps, 0.0, QUIET_TOLERANCE);
    endtask

    real    offsets_ps [0:OFFSET_COUNT-1];
    real    sigmas_ps  [0:SIGMA_COUNT-1];
    integer index;
    integer level;

    initial begin
        offsets_ps[0] = -30.0;
        offsets_ps[1] = -20.0;
        offsets_ps[2] = -10.0;
        offsets_ps[3] = -3.0;
        offsets_ps[4] = 0.0;
        offsets_ps[5] = 3.0;
        offsets_ps[6] = 10.0;
        offsets_ps[7] = 20.0;
        offsets_ps[8] = 30.0;

        // Noise levels about the .noise estimate of 2.1 ps
        sigmas_ps[0]  = 1.0;
        sigmas_ps[1]  = 2.1;
        sigmas_ps[2]  = 3.0;

        failures    = 0;
        rst_n       = 1'b1;
        wait_cycles = loop.STARTUP_CYCLES;

        #0.2;
        $display("start-up wait %0d cycles, step %0.3f ps", wait_cycles, loop.model.step_ps);

        for (index = 0; index < OFFSET_COUNT; index++)
            search_case("", offsets_ps[index], 0.0, QUIET_TOLERANCE);
        for (level = 0; level < SIGMA_COUNT; level++)
            for (index = 0; index < OFFSET_COUNT; index++)
                search_case("", offsets_ps[index], sigmas_ps[level], NOISY_TOLERANCE);
        abort_case(20.0);
        abort_case(-20.0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
