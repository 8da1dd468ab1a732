// =============================================================================
// sar_shell.sv
// Single-vector wrapper of sar_control for d_cosim
// =============================================================================

// vlnggen reorders the ports of its top module, so the shell has exactly one
// input and one output vector. XSPICE connection k of a vector is its bit k
// counted from the most significant end. The ngspice shim shifts a plain int,
// so the output vector must stay narrower than 32 bits.
//
//   vector  bits                  signal
//   in      [2]                   rst_n
//           [1]                   comp
//           [0]                   clk
//   out     [3*BITS]              sample
//           [3*BITS-1]            en
//           [3*BITS-2:2*BITS]     dacp[BITS-2:0]
//           [2*BITS-1:BITS+1]     dacn[BITS-2:0]
//           [BITS:1]              code[BITS-1:0]
//           [0]                   eoc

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
