// =============================================================================
// sar_shell.sv
// Single-vector wrapper of sar_control for d_cosim
// =============================================================================

// vlnggen reorders the ports of its top module, so the shell has exactly one
// input and one output vector. XSPICE connection k of a vector is its bit k
// counted from the most significant end. The ngspice shim shifts a plain int,
// so the output vector must stay narrower than 32 bits.

module sar_shell #(
    parameter int BITS = 8
) (
    input  logic [2:0]      in,
    output logic [3*BITS:0] out
);

    sar_control #(.BITS(BITS)) control (
        .clk    (in[0]),
        .rst_n  (in[2]),
        .comp   (in[1]),
        .sample (out[3*BITS]),
        .en     (out[3*BITS-1]),
        .dacp   (out[3*BITS-2:2*BITS]),
        .dacn   (out[2*BITS-1:BITS+1]),
        .code   (out[BITS:1]),
        .eoc    (out[0])
    );

endmodule
