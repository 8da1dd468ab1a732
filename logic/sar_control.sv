// =============================================================================
// sar_control.sv
// Successive-approximation register and conversion sequence
// =============================================================================

module sar_control #(
    parameter int BITS = 8
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            comp,
    output logic            sample,
    output logic            en,
    output logic [BITS-2:0] dacp,
    output logic [BITS-2:0] dacn,
    output logic [BITS-1:0] code,
    output logic            eoc
);

    localparam int FRAME = BITS + 2;
    localparam int WIDTH = $clog2(FRAME);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(FRAME - 1);

    logic [WIDTH-1:0] cycle;
    logic [BITS-2:0]  pointer;

    // -------------------------------------------------------------------------
    // Frame sequence
    // -------------------------------------------------------------------------

    // Reset parks the counter on the last cycle with en low, so the first
    // rising edge after reset opens a frame at cycle 0 and loads no code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= LAST;
            sample  <= 1'b1;
            en      <= 1'b0;
            pointer <= '0;
            dacp    <= '0;
            dacn    <= '0;
            code    <= '0;
            eoc     <= 1'b0;
        end else begin
            eoc <= 1'b0;

            if (cycle == LAST) begin
                cycle  <= '0;
                sample <= 1'b1;
                en     <= 1'b0;
                dacp   <= '0;
                dacn   <= '0;

                // Bank bits on the P side are the decisions d7 to d1
                if (en) begin
                    code <= {dacp, comp};
                    eoc  <= 1'b1;
                end
            end else begin
                cycle <= cycle + 1'b1;

                if (cycle == WIDTH'(1)) begin
                    sample  <= 1'b0;
                    en      <= 1'b1;
                    pointer <= {1'b1, {(BITS-2){1'b0}}};
                end else if (en) begin
                    // Ground the next bank on the higher side
                    dacp    <= dacp | (comp ? pointer : '0);
                    dacn    <= dacn | (comp ? '0 : pointer);
                    pointer <= pointer >> 1;
                end
            end
        end
    end

endmodule
