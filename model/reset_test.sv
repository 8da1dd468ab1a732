// =============================================================================
// reset_test.sv
// Unknown-output test of the conversion control reset
// =============================================================================

`timescale 1ns / 1ps

module reset_test;

    localparam int BITS      = 8;
    localparam int COMP_SEED = 5;
    localparam int SHOWN     = 20;

    logic            clk, rst_n, comp;
    logic            sample, en, eoc;
    logic [BITS-2:0] dacp, dacn;
    logic [BITS-1:0] code;

    sar_control #(.BITS(BITS)) control (.*);

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    bit reset_seen, armed;
    int samples, unknown;

    initial begin
        reset_seen = 1'b0;
        armed      = 1'b0;
        samples    = 0;
        unknown    = 0;
    end

    always @(rst_n)
        if (rst_n === 1'b0)
            reset_seen = 1'b1;

    task automatic read_outputs(input string when);
        logic [5:0] found;
        found = {$isunknown(sample), $isunknown(en), $isunknown(dacp),
                 $isunknown(dacn), $isunknown(code), $isunknown(eoc)};
        samples += 6;
        for (int i = 0; i < 6; i++)
            unknown += found[i];
        if (found != '0 && unknown <= SHOWN)
            $display("UNKNOWN at %0.3f ns, %s: sample %b en %b dacp %b dacn %b code %b eoc %b",
                     $realtime, when, sample, en, dacp, dacn, code, eoc);
    endtask

    // Each output change is read 1 ps later, once every output of that step
    // has been written
    always @(sample, en, dacp, dacn, code, eoc) begin
        #0.001;
        if (armed)
            read_outputs("output change");
    end

    // -------------------------------------------------------------------------
    // Clock and decisions
    // -------------------------------------------------------------------------

    integer comp_seed;

    // Checks start at the first clock edge after reset asserts. Each edge
    // reads the outputs held up to it, before the control has run.
    initial begin
        clk       = 1'b0;
        comp      = 1'b0;
        comp_seed = COMP_SEED;
        forever begin
            #500 clk = ~clk;
            if (reset_seen || rst_n === 1'b0)
                armed = 1'b1;
            if (armed)
                read_outputs("clock edge");
        end
    end

    always @(negedge clk)
        #30 comp = $random(comp_seed) & 1;

    // -------------------------------------------------------------------------
    // Reset sequence
    // -------------------------------------------------------------------------

    // +reset=held holds rst_n low from time zero, and +reset=pulse leaves it
    // high and asserts it at 2.325 us, with the control still unknown. Start
    // values are set in an initial block, because Icarus applies a
    // declaration's value before time zero without an event, and the reset
    // would then act only at the first rising edge.
    string mode;

    initial begin
        if (!$value$plusargs("reset=%s", mode))
            $fatal(1, "no +reset= given");

        if (mode == "held") begin
            rst_n = 1'b0;
            #4225;
        end else if (mode == "pulse") begin
            rst_n = 1'b1;
            #2325 rst_n = 1'b0;
            #1900;
        end else begin
            $fatal(1, "unknown reset %s", mode);
        end

        // Release at 4.225 us, then a short reset in cycle 3 of the fourth
        // frame and a long one in cycle 6 of the seventh
        rst_n = 1'b1;
        #34000 rst_n = 1'b0;
        #100   rst_n = 1'b1;
        #26900 rst_n = 1'b0;
        #2500  rst_n = 1'b1;
        #30000;

        $display("check %-12s run %6d failed %6d", "outputs", samples, unknown);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
