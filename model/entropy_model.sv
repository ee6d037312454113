// ============================================================================
// entropy_model.sv
// Real-number model of the entropy core
// ============================================================================

`timescale 1ns / 1ps

module entropy_model (
    input  logic clk,
    input  logic code0,
    input  logic code1,
    input  logic code2,
    input  logic code3,
    input  logic code4,
    input  logic code5,
    input  logic code6,
    output logic raw_bit,
    output logic raw_bitb
);

    // ------------------------------------------------------------------------
    // Parameters from plusargs
    // ------------------------------------------------------------------------

    // None has a default. A run that lacks one of them stops at time 0
    // rather than fall back on a stale figure.
    real    d_mid_ps;     // trim law fit: D at code 64, trim path deck (trim_codes)
    real    step_ps;      // trim law fit: step at code 64, same deck
    real    cubic_ps;     // trim law fit: cubic term, same deck
    real    d_peak_ps;    // latch deck: D of the latch's peak
    real    sigma_ps;     // noise deck: part of sigma of D fresh each bit, an estimate
    real    offset_ps;    // added peak offset of the convergence runs, 0 in use
    real    t0_ns;        // latch deck: regeneration fit, t_res = t0 + tau ln(1 ps / |D - d_peak|)
    real    tau_ps;       // latch deck: regeneration time constant
    real    window_ns;    // whole-circuit run: shortest strobe window of the stream after done
    integer seed;         // noise draws of this run

    function automatic string plusarg_text(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "entropy_model: plusarg +%0s is missing", name);
        return text;
    endfunction

    function automatic real real_plusarg(input string name);
        string text;
        string rest;
        real   value;
        text = plusarg_text(name);
        if ($sscanf(text, "%f%s", value, rest) != 1 || value - value != 0.0)
            $fatal(1, "entropy_model: plusarg +%0s=%0s is not a finite number", name, text);
        return value;
    endfunction

    function automatic integer integer_plusarg(input string name);
        string  text;
        string  rest;
        integer value;
        text = plusarg_text(name);
        if ($sscanf(text, "%d%s", value, rest) != 1)
            $fatal(1, "entropy_model: plusarg +%0s=%0s is not a whole number", name, text);
        return value;
    endfunction

    initial begin
        d_mid_ps  = real_plusarg("d_mid_ps");
        step_ps   = real_plusarg("step_ps");
        cubic_ps  = real_plusarg("cubic_ps");
        d_peak_ps = real_plusarg("d_peak_ps");
        sigma_ps  = real_plusarg("sigma_ps");
        offset_ps = real_plusarg("offset_ps");
        t0_ns     = real_plusarg("t0_ns");
        tau_ps    = real_plusarg("tau_ps");
        window_ns = real_plusarg("window_ns");
        seed      = integer_plusarg("seed");

        $display("model parameter d_mid_ps = %.9g", d_mid_ps);
        $display("model parameter step_ps = %.9g", step_ps);
        $display("model parameter cubic_ps = %.9g", cubic_ps);
        $display("model parameter d_peak_ps = %.9g", d_peak_ps);
        $display("model parameter sigma_ps = %.9g", sigma_ps);
        $display("model parameter offset_ps = %.9g", offset_ps);
        $display("model parameter t0_ns = %.9g", t0_ns);
        $display("model parameter tau_ps = %.9g", tau_ps);
        $display("model parameter window_ns = %.9g", window_ns);
        $display("model parameter seed = %0d", seed);
    end

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    localparam int  MID_CODE     = 64;
    localparam int  NORMAL_STEPS = 1_000_000;

    // Trim law
    function automatic real delay_ps(input integer code);
        real x;
        x = code - MID_CODE;
        return d_mid_ps + step_ps * x + cubic_ps * x ** 3 + offset_ps;
    endfunction

    // $dist_normal returns an integer, so it draws in steps of 1e-6 sigma.
    function automatic real standard_normal();
        return real'($dist_normal(seed, 0, NORMAL_STEPS)) / NORMAL_STEPS;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Abramowitz and Stegun 26.2.17, absolute error below 7.5e-8
    function automatic real normal_cdf(input real z);
        real t;
        real density;
        real tail;
        t       = 1.0 / (1.0 + 0.2316419 * magnitude(z));
        density = 0.398942280401432678 * $exp(-0.5 * z * z);
        tail    = density * t * (0.319381530 + t * (-0.356563782 + t * (1.781477937
                  + t * (-1.821255978 + t * 1.330274429))));
        return (z < 0.0) ? tail : 1.0 - tail;
    endfunction

    function automatic real p_one(input integer code);
        real margin;
        margin = delay_ps(code) - d_peak_ps;
        if (sigma_ps <= 0.0)
            return (margin > 0.0) ? 1.0 : 0.0;
        return normal_cdf(margin / sigma_ps);
    endfunction

    function automatic real min_entropy(input real p1);
        real most;
        most = (p1 > 0.5) ? p1 : 1.0 - p1;
        return -$ln(most) / $ln(2.0);
    endfunction

    // Code whose D lies nearest d_peak_ps, the lower one on a tie
    function automatic integer peak_code();
        integer code;
        integer best;
        real    distance;
        real    nearest;
        best    = 0;
        nearest = magnitude(delay_ps(0) - d_peak_ps);
        for (code = 1; code < 128; code++) begin
            distance = magnitude(delay_ps(code) - d_peak_ps);
            if (distance < nearest) begin
                nearest = distance;
                best    = code;
            end
        end
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // Latch decision on the rising edge
    // ------------------------------------------------------------------------

    logic [6:0] edge_code;
    logic       decision;
    real        d_ps;
    real        n_ps;
    real        margin_ps;
    real        t_res_ns;
    logic       resolved;
    integer     misses = 0;

    // The code is read before trim_search's non-blocking update of this edge.
    always @(posedge clk) begin
        edge_code = {code6, code5, code4, code3, code2, code1, code0};
        if (^edge_code === 1'bx) begin
            decision = 1'bx;
        end else begin
            d_ps      = delay_ps(edge_code);
            n_ps      = sigma_ps * standard_normal();
            margin_ps = d_ps - d_peak_ps + n_ps;
            resolved  = (margin_ps != 0.0);
            if (resolved) begin
                t_res_ns = t0_ns - (tau_ps / 1000.0) * $ln(magnitude(margin_ps));
                resolved = (t_res_ns <= window_ns);
            end
            if (resolved)
                decision = (margin_ps > 0.0);
            else
                misses = misses + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Slave output on the falling edge
    // ------------------------------------------------------------------------

    // raw_code is the code of the rising edge that raw_bit answers, also
    // when that capture missed and raw_bit kept its value.
    logic [6:0] raw_code;

    always @(negedge clk) begin
        raw_bit  <= decision;
        raw_bitb <= ~decision;
        raw_code <= edge_code;
    end

endmodule
