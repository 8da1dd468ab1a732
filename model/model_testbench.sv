// =============================================================================
// model_testbench.sv
// Sine, ramp and DC records of the converter model
// =============================================================================

`timescale 1ns / 1ps

module model_testbench;

    localparam real PERIOD_NS   = 1000.0;
    localparam real FRAME_NS    = 10.0 * PERIOD_NS;
    localparam real FULL_SCALE  = 0.9;
    localparam real COMMON      = 0.45;
    localparam real TONE_BIN    = 383.0;
    localparam real TONE_POINTS = 4096.0;
    localparam real TONE_DBFS   = -0.5;
    localparam real OVERRANGE   = 1.01;
    localparam real PI          = 3.14159265358979;

    // Reset is released between edges, so frame 0 opens at 1.5 us and samples
    // at 3.5 us. Its code is left out, as in the transistor converter bench.
    localparam real FIRST_NS  = 1.5 * PERIOD_NS;
    localparam int  SKIPPED   = 1;
    localparam real START_NS  = FIRST_NS + 2.0 * PERIOD_NS + SKIPPED * FRAME_NS;

    real  vinp, vinn, topp, topn;
    logic clk, rst_n;
    logic sample, en, comp, eoc;
    logic [6:0] dacp, dacn;
    logic [7:0] code;

    fulsar_model model (.*);

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        #(1.25 * PERIOD_NS) rst_n = 1'b1;
    end

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    typedef enum {SINE, RAMP, INPUTS} kind_t;

    string record, output_path, inputs_path;
    kind_t kind;
    int    frames;
    real   step_ns;
    real   inputs [$];

    // Kept frame k samples at START_NS + k frames
    function automatic real difference_at(input real time_ns);
        real frame;
        int  index;
        frame = (time_ns - START_NS) / FRAME_NS;
        case (kind)
            SINE:
                return FULL_SCALE * 10.0 ** (TONE_DBFS / 20.0)
                     * $sin(2.0 * PI * TONE_BIN / TONE_POINTS * frame);
            RAMP:
                return OVERRANGE * FULL_SCALE * (2.0 * frame / frames - 1.0);
            default: begin
                index = time_ns < FIRST_NS ? 0 : int'($floor((time_ns - FIRST_NS) / FRAME_NS));
                return inputs[index < inputs.size() ? index : inputs.size() - 1];
            end
        endcase
    endfunction

    initial begin
        int  input_file;
        real value;
        if (!$value$plusargs("frames=%d", frames) || !$value$plusargs("output=%s", output_path))
            $fatal(1, "model testbench: +frames and +output are needed");

        // The inputs step on a grid that misses the clock edges, so the step
        // must divide 500 ns.
        if (!$value$plusargs("step_ns=%f", step_ns))
            step_ns = 50.0;

        // Icarus compares string variables unreliably, so the record is
        // chosen by plusargs that are tested for
        if ($test$plusargs("sine"))
            kind = SINE;
        else if ($test$plusargs("ramp"))
            kind = RAMP;
        else if ($value$plusargs("inputs=%s", inputs_path))
            kind = INPUTS;
        else
            $fatal(1, "model testbench: one of +sine, +ramp or +inputs=FILE is needed");
        record = kind == SINE ? "sine" : kind == RAMP ? "ramp" : "inputs";

        if (kind == INPUTS) begin
            input_file = $fopen(inputs_path, "r");
            if (input_file == 0) begin
                $fatal(1, "model testbench: can't read %s", inputs_path);
            end
            while ($fscanf(input_file, "%f", value) == 1)
                inputs.push_back(value);
            $fclose(input_file);
            if (inputs.size() != frames + SKIPPED) begin
                $fatal(1, "model testbench: %0d inputs for %0d frames", inputs.size(), frames);
            end
        end
    end

    initial begin
        #1;
        #(step_ns / 2 - 1);
        forever begin
            real difference;
            difference = difference_at($realtime);
            vinp = COMMON + difference / 2;
            vinn = COMMON - difference / 2;
            #(step_ns);
        end
    end

    // -------------------------------------------------------------------------
    // Code record
    // -------------------------------------------------------------------------

    int ends, written, file;

    initial begin
        ends    = 0;
        written = 0;
        #1;
        file = $fopen(output_path, "w");
        $fdisplay(file, "# %s record of the converter model, %0d frames", record, frames);
        $fdisplay(file, "record %s %0d", record, frames);
    end

    always @(posedge clk) begin
        if (eoc) begin
            ends++;
            if (ends > SKIPPED && written < frames) begin
                $fdisplay(file, "%0d", code);
                written++;
                if (written == frames) begin
                    $fdisplay(file, "end %s %0d", record, frames);
                    $fclose(file);
                    $display("slow_decisions = %0d", model.slow_decisions);
                    $display("frames_written = %0d", written);
                    $finish;
                end
            end
        end
    end

endmodule
