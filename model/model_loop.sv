// ============================================================================
// model_loop.sv
// trim_search closed around the real-number model
// ============================================================================

`timescale 1ns / 1ps

module model_loop #(
    parameter int unsigned STARTUP_CYCLES = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic       raw_bit,
    output logic       raw_bitb,
    output logic [6:0] code,
    output logic       done
);

    trim_search #(.STARTUP_CYCLES(STARTUP_CYCLES)) search (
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

endmodule
