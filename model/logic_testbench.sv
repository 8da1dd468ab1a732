// =============================================================================
// logic_testbench.sv
// Self-checking testbench of the conversion control
// =============================================================================

`timescale 1ns / 1ps

module logic_testbench;

    localparam int  BITS       = 8;
    localparam int  FRAME      = BITS + 2;
    localparam int  LONGEST    = 2 * FRAME;
    localparam real LSB        = 1.8 / 256;
    localparam real COMMON     = 0.45;
    localparam real PAST_END   = 0.95;
    localparam real RATE_LIMIT = 2.0e-5;    // V/ns
    localparam int  RANDOM     = 2000;
    localparam int  SHOWN      = 20;

    localparam int  NOISE_SEED = 11;
    localparam int  INPUT_SEED = 29;

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------

    real             vinp, vinn, topp, topn;
    logic            clk, rst_n;
    logic            sample, en, comp, eoc;
    logic [BITS-2:0] dacp, dacn;
    logic [BITS-1:0] code;

    fulsar_model #(.BITS(BITS), .SEED(NOISE_SEED)) model (.*);

    initial begin
        clk = 1'b0;
        forever #500 clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Check counts
    // -------------------------------------------------------------------------

    localparam int SAMPLE_PHASE = 0;
    localparam int ENABLE       = 1;
    localparam int DECISIONS    = 2;
    localparam int BANKS        = 3;
    localparam int RELEASE      = 4;
    localparam int EOC          = 5;
    localparam int CODE         = 6;
    localparam int RESET        = 7;
    localparam int FRAMES       = 8;
    localparam int IDEAL        = 9;
    localparam int KINDS        = 10;

    string kind_name     [0:KINDS-1];
    int    checks_run    [0:KINDS-1];
    int    checks_failed [0:KINDS-1];
    int    shown;
    bit    compare_ideal;
    int    expected_frames;
    int    converted;

    initial begin
        kind_name[SAMPLE_PHASE] = "sample_phase";
        kind_name[ENABLE]       = "enable";
        kind_name[DECISIONS]    = "decisions";
        kind_name[BANKS]        = "banks";
        kind_name[RELEASE]      = "release";
        kind_name[EOC]          = "eoc";
        kind_name[CODE]         = "code";
        kind_name[RESET]        = "reset";
        kind_name[FRAMES]       = "frames";
        kind_name[IDEAL]        = "ideal";
        for (int kind = 0; kind < KINDS; kind++) begin
            checks_run[kind]    = 0;
            checks_failed[kind] = 0;
        end
        shown           = 0;
        compare_ideal   = 1'b0;
        expected_frames = 0;
        converted       = 0;
    end

    task automatic check(input int kind, input bit pass, input string what);
        checks_run[kind]++;
        if (!pass) begin
            checks_failed[kind]++;
            if (shown < SHOWN)
                $display("FAIL at %0.0f ns, %s: %s", $realtime, kind_name[kind], what);
            shown++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Ideal quantiser
    // -------------------------------------------------------------------------

    // Code c covers a differential input from (c - 128) LSB to (c - 127) LSB
    function automatic int ideal_code(input real difference);
        real position;
        position = $floor(difference / LSB) + 2.0 ** (BITS - 1);
        if (position < 0.0)
            return 0;
        if (position > 2.0 ** BITS - 1.0)
            return 2 ** BITS - 1;
        return int'(position);
    endfunction

    // -------------------------------------------------------------------------
    // Frame record
    // -------------------------------------------------------------------------

    // Each rising edge records the cycle that it ends, with the decision that
    // the control takes at that edge. Outputs are read before the control's
    // own updates of the same edge.
    logic            seen_sample     [0:LONGEST-1];
    logic            seen_en         [0:LONGEST-1];
    logic [BITS-2:0] seen_dacp       [0:LONGEST-1];
    logic [BITS-2:0] seen_dacn       [0:LONGEST-1];
    logic [BITS-1:0] seen_code       [0:LONGEST-1];
    logic            seen_eoc        [0:LONGEST-1];
    logic            seen_comp       [0:LONGEST-1];
    real             seen_difference [0:LONGEST-1];
    int              length;
    bit              parked;
    bit              first_after_reset;

    initial begin
        length            = 0;
        parked            = 1'b1;
        first_after_reset = 1'b0;
    end

    // A reset drops the frame in progress
    always @(negedge rst_n) begin
        length = 0;
        parked = 1'b1;
    end

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            length = 0;
            parked = 1'b1;
        end else if (parked) begin
            check(RESET, en === 1'b0 && dacp === '0 && dacn === '0 && eoc === 1'b0 && code === '0,
                  "the control is not parked with en low, every bank released, no eoc and a zero code");
            parked            = 1'b0;
            first_after_reset = 1'b1;
        end else begin
            if (length > 0 && seen_sample[length-1] === 1'b0 && sample === 1'b1) begin
                close_frame(1'b1);
                length = 0;
            end else if (length == LONGEST) begin
                close_frame(1'b0);
                length = 0;
            end
            seen_sample[length]     = sample;
            seen_en[length]         = en;
            seen_dacp[length]       = dacp;
            seen_dacn[length]       = dacn;
            seen_code[length]       = code;
            seen_eoc[length]        = eoc;
            seen_comp[length]       = comp;
            seen_difference[length] = vinp - vinn;
            length++;
        end
    end

    // -------------------------------------------------------------------------
    // Frame checks
    // -------------------------------------------------------------------------

    // Codes are checked against the decisions that the model's comparator
    // gave, because an ideal quantiser fails a correct control on a model
    // with gain error, offset and noise. Only the directed run, on the ideal
    // parameter set, also compares with one.
    //
    // Runs when the next frame's first cycle ends (complete = 1), with that
    // cycle's eoc and code still on the outputs, or when a frame has run
    // twice its length without one (complete = 0).
    task automatic close_frame(input bit complete);
        int              sampling, deciding, stray_eocs, index;
        bit              enable_ok, clear_ok, hold_ok, reset_ok;
        logic [BITS-2:0] bank, grounded_p, grounded_n;
        logic [BITS-1:0] decided;

        // Sampling and enable
        sampling = 0;
        while (sampling < length && seen_sample[sampling] === 1'b1)
            sampling++;
        check(SAMPLE_PHASE, sampling == 2, $sformatf("%0d sampling cycles", sampling));

        enable_ok = 1'b1;
        deciding  = 0;
        decided   = '0;
        for (int i = 0; i < length; i++) begin
            enable_ok &= seen_en[i] === (i < sampling ? 1'b0 : 1'b1);
            if (seen_en[i] === 1'b1) begin
                decided = {decided[BITS-2:0], seen_comp[i]};
                deciding++;
            end
        end
        check(ENABLE, enable_ok, "en is high while sampling or low while deciding");
        check(DECISIONS, deciding == BITS, $sformatf("%0d decisions", deciding));

        // Banks
        clear_ok = 1'b1;
        for (int i = 0; i <= sampling && i < length; i++)
            clear_ok &= seen_dacp[i] === '0 && seen_dacn[i] === '0;
        check(BANKS, clear_ok, "a bank is grounded before the first decision");

        for (int j = 0; j < BITS - 1 && sampling + j + 1 < length; j++) begin
            index      = sampling + j;
            bank       = 1 << (BITS - 2 - j);
            grounded_p = seen_dacp[index+1] & ~seen_dacp[index];
            grounded_n = seen_dacn[index+1] & ~seen_dacn[index];
            check(BANKS, grounded_p === (seen_comp[index] === 1'b1 ? bank : '0)
                      && grounded_n === (seen_comp[index] === 1'b0 ? bank : '0),
                  $sformatf("decision %0d with comp %b grounds %b on P and %b on N", BITS - 1 - j,
                            seen_comp[index], grounded_p, grounded_n));
            check(RELEASE, (seen_dacp[index] & ~seen_dacp[index+1]) === '0
                        && (seen_dacn[index] & ~seen_dacn[index+1]) === '0,
                  $sformatf("a bank is released after decision %0d", BITS - 1 - j));
        end

        // End of conversion and code
        stray_eocs = 0;
        hold_ok    = 1'b1;
        for (int i = 1; i < length; i++) begin
            if (seen_eoc[i] !== 1'b0)
                stray_eocs++;
            hold_ok &= seen_code[i] === seen_code[0];
        end
        check(EOC, complete && stray_eocs == 0 && eoc === 1'b1,
              $sformatf("%0d eoc cycles inside the frame, eoc %b after it", stray_eocs, eoc));
        check(CODE, complete && deciding == BITS && code === decided && hold_ok,
              $sformatf("code %b for decisions %b", code, decided));

        if (compare_ideal)
            check(IDEAL, complete && sampling > 0 && code === ideal_code(seen_difference[sampling-1]),
                  $sformatf("code %0d for %0.3f LSB", code, sampling > 0 ? seen_difference[sampling-1] / LSB : 0.0));

        // No eoc or code from a frame that a reset cut short
        if (first_after_reset) begin
            reset_ok = 1'b1;
            for (int i = 0; i < length; i++)
                reset_ok &= seen_eoc[i] === 1'b0 && seen_code[i] === '0;
            check(RESET, reset_ok, "the first frame after reset carries an eoc or a code");
            first_after_reset = 1'b0;
        end

        if (complete)
            converted++;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    integer input_seed;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'($unsigned($random(input_seed))) / 4294967296.0;
    endfunction

    task automatic drive(input real difference);
        vinp = COMMON + difference / 2;
        vinn = COMMON - difference / 2;
    endtask

    // One frame from the rising edge that opens it. The input is a ramp through
    // level at the sampling instant, 2 us in, updated every 50 ns at 25 ns past
    // the grid so that it never moves on a clock edge.
    task automatic convert(input real level, input real rate);
        for (int step = 0; step < 200; step++) begin
            #(step == 0 ? 25 : 50);
            drive(level + rate * (25 + 50 * step - 2000));
        end
        @(posedge clk);
    endtask

    // Reset in cycle position of a frame, from the rising edge that opens it.
    // A short reset falls inside the high phase and meets no clock edge. A long
    // one starts just after the falling edge, while the comparator is still
    // deciding, and spans five edges.
    task automatic interrupt(input int position, input bit long_reset);
        #25 drive(uniform(-PAST_END, PAST_END));
        #(1000 * position + (long_reset ? 500 : 300));
        rst_n = 1'b0;
        #(long_reset ? 2500 : 100);
        rst_n = 1'b1;
        @(posedge clk);
    endtask

    // Ends after the rising edge that shows the last frame's code
    task automatic finish_run;
        int failures;
        @(posedge clk);
        #25;
        check(FRAMES, converted == expected_frames,
              $sformatf("%0d frames converted, %0d expected", converted, expected_frames));

        failures = 0;
        for (int kind = 0; kind < KINDS; kind++) begin
            if (kind == IDEAL && !compare_ideal)
                continue;
            $display("check %-12s run %6d failed %6d", kind_name[kind], checks_run[kind], checks_failed[kind]);
            failures += checks_failed[kind];
        end
        $display("failures = %0d", failures);
        $finish;
    endtask

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------

    localparam int ENDS = 6;

    string run, activity_path;
    real   ends [0:ENDS-1];

    initial begin
        ends[0] = -0.9;
        ends[1] = 0.9;
        ends[2] = -0.9 - 0.5 * LSB;
        ends[3] = 0.9 + 0.5 * LSB;
        ends[4] = -PAST_END;
        ends[5] = PAST_END;

        input_seed = INPUT_SEED;
        rst_n      = 1'b0;
        drive(0.0);

        // Run named by +run=directed, random or reset
        if (!$value$plusargs("run=%s", run))
            $fatal(1, "no +run= given");

        // Switching activity of the control for the flow's power report
        if ($value$plusargs("activity=%s", activity_path)) begin
            $dumpfile(activity_path);
            $dumpvars(0, model.control);
        end

        #1225 rst_n = 1'b1;
        @(posedge clk);

        if (run == "directed") begin
            // Code centres, both sides of every transition, the ends and past them
            compare_ideal = 1'b1;
            for (int c = 0; c < 2 ** BITS; c++)
                convert((c - 127.5) * LSB, 0.0);
            for (int c = 1; c < 2 ** BITS; c++) begin
                convert((c - 128.02) * LSB, 0.0);
                convert((c - 127.98) * LSB, 0.0);
            end
            for (int i = 0; i < ENDS; i++)
                convert(ends[i], 0.0);
            expected_frames = 2 ** BITS + 2 * (2 ** BITS - 1) + ENDS;
        end else if (run == "random") begin
            for (int i = 0; i < RANDOM; i++)
                convert(uniform(-PAST_END, PAST_END), uniform(-RATE_LIMIT, RATE_LIMIT));
            expected_frames = RANDOM;
        end else if (run == "reset") begin
            // A reset in every cycle of a frame, short and long. A reset in
            // the first cycle also takes the code of the frame before, because
            // its eoc is cut short.
            for (int position = 0; position < FRAME; position++) begin
                for (int long_reset = 0; long_reset < 2; long_reset++) begin
                    repeat (3)
                        convert(uniform(-PAST_END, PAST_END), uniform(-RATE_LIMIT, RATE_LIMIT));
                    expected_frames += position == 0 ? 2 : 3;
                    interrupt(position, long_reset);
                end
            end
            repeat (3)
                convert(uniform(-PAST_END, PAST_END), uniform(-RATE_LIMIT, RATE_LIMIT));
            expected_frames += 3;
        end else begin
            $fatal(1, "unknown run %s", run);
        end

        finish_run();
    end

endmodule
