// =============================================================================
// fulsar_model.sv
// Real-number model of the fulsar converter
// =============================================================================

`timescale 1ns / 1ps

// Every parameter comes from model_parameters.svh in the include path, which
// fulsar/model_fit.py writes from the block simulations of one corner.
module fulsar_model #(
    parameter int BITS = 8,
    parameter int SEED = 1
) (
    input  real             vinp,
    input  real             vinn,
    input  logic            clk,
    input  logic            rst_n,
    output logic            sample,
    output logic            en,
    output logic [BITS-2:0] dacp,
    output logic [BITS-2:0] dacn,
    output logic            comp,
    output logic [BITS-1:0] code,
    output logic            eoc,
    output real             topp,
    output real             topn
);

    localparam int BANKS  = BITS - 1;
    localparam int POINTS = 16;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    real vref;
    real half_period_ns;

    // Top-plate step of each bank at 0.45 V, and its change with the plate voltage
    real bank_p [0:BANKS-1];
    real bank_n [0:BANKS-1];
    real bank_slope_p;
    real bank_slope_n;

    // Share of a step that the other plate follows
    real bank_coupling;

    // Held differential voltage against input level and slope
    real sample_offset;
    real sample_gain;
    real sample_square;
    real sample_cube;
    real sample_lag_ns;
    real sample_common_shift;

    // Droop of each top plate in V/ns, against its input's distance from it
    real droop_offset;
    real droop_slope;

    // Comparator against its common mode, interpolated between points
    int  comparator_points;
    real comparator_cm [0:POINTS-1];
    real offset        [0:POINTS-1];
    real noise         [0:POINTS-1];

    // Decision time = delay_base + delay_tau * ln(1 mV / |overdrive|)
    int  delay_points;
    real delay_cm   [0:POINTS-1];
    real delay_base [0:POINTS-1];
    real delay_tau  [0:POINTS-1];

    task automatic load_parameters;
        `include "model_parameters.svh"
    endtask

    // The DC record that is compared with the transistors runs with +noiseless,
    // because transistors are silent in a transient.
    initial begin
        load_parameters();
        if ($test$plusargs("noiseless"))
            for (int i = 0; i < POINTS; i++)
                noise[i] = 0.0;
    end

    // -------------------------------------------------------------------------
    // Conversion control
    // -------------------------------------------------------------------------

    sar_control #(.BITS(BITS)) control (
        .clk    (clk),
        .rst_n  (rst_n),
        .comp   (comp),
        .sample (sample),
        .en     (en),
        .dacp   (dacp),
        .dacn   (dacn),
        .code   (code),
        .eoc    (eoc)
    );

    // -------------------------------------------------------------------------
    // Piecewise-linear tables
    // -------------------------------------------------------------------------

    // Segment of x in the comparator table (delay = 0) or the delay table
    // (delay = 1), and its fraction, held at the end points
    task automatic locate(input real x, input bit delay, output int index, output real fraction);
        int  count;
        real low, high;
        count    = delay ? delay_points : comparator_points;
        index    = 0;
        fraction = 0.0;
        for (int i = 0; i < count - 1; i++) begin
            low  = delay ? delay_cm[i]   : comparator_cm[i];
            high = delay ? delay_cm[i+1] : comparator_cm[i+1];
            if (x > low) begin
                index    = i;
                fraction = x >= high ? 1.0 : (x - low) / (high - low);
            end
        end
    endtask

    function automatic real between(input real low, input real high, input real fraction);
        return low + (high - low) * fraction;
    endfunction

    // -------------------------------------------------------------------------
    // Input slope
    // -------------------------------------------------------------------------

    // The input is recorded at each falling clock edge while the switches
    // track, so the slope at the sampling instant is the difference over the
    // last half period.
    real     tracked_difference;
    realtime tracked_time;

    initial begin
        tracked_difference = 0.0;
        tracked_time       = -1.0;
    end

    always @(negedge clk) begin
        if (sample) begin
            tracked_difference = vinp - vinn;
            tracked_time       = $realtime;
        end
    end

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------

    realtime plate_time;

    function automatic real held(input real difference, input real slope_per_ns);
        return sample_offset + sample_gain * difference + sample_square * difference**2
             + sample_cube * difference**3 - sample_lag_ns * slope_per_ns;
    endfunction

    always @(sample or vinp or vinn) begin
        if (sample) begin
            topp       = vinp;
            topn       = vinn;
            plate_time = $realtime;
        end
    end

    always @(negedge sample) begin
        real slope, difference, common;
        difference = vinp - vinn;
        slope      = (difference - tracked_difference) / ($realtime - tracked_time);
        common     = (vinp + vinn) / 2 + sample_common_shift;
        topp       = common + held(difference, slope) / 2;
        topn       = common - held(difference, slope) / 2;
        plate_time = $realtime;
    end

    // -------------------------------------------------------------------------
    // Droop and bank steps
    // -------------------------------------------------------------------------

    task automatic droop_to_now;
        real elapsed;
        elapsed    = $realtime - plate_time;
        topp      += (droop_offset + droop_slope * (vinp - topp)) * elapsed;
        topn      += (droop_offset + droop_slope * (vinn - topn)) * elapsed;
        plate_time = $realtime;
    endtask

    function automatic real step(input real bank, input real slope, input real plate);
        return bank * (1.0 + slope * (plate - 0.45));
    endfunction

    logic [BANKS-1:0] grounded_p, grounded_n;

    always @(dacp or dacn) begin
        real moved;
        if (!sample) begin
            droop_to_now();
            for (int k = BANKS - 1; k >= 0; k--) begin
                if (dacp[k] && !grounded_p[k]) begin
                    moved = step(bank_p[k], bank_slope_p, topp);
                    topp -= moved;
                    topn -= bank_coupling * moved;
                end
                if (dacn[k] && !grounded_n[k]) begin
                    moved = step(bank_n[k], bank_slope_n, topn);
                    topn -= moved;
                    topp -= bank_coupling * moved;
                end
            end
        end
        grounded_p = dacp;
        grounded_n = dacn;
    end

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------

    // The latch holds the last decision until the next one resolves, so a
    // decision slower than half a period leaves the previous value in place.
    integer  noise_seed;
    int      slow_decisions;

    initial begin
        noise_seed     = SEED;
        slow_decisions = 0;
        comp           = 1'b0;
    end

    always @(negedge clk) begin
        if (en) begin
            real common, overdrive, decision_ns, fraction, sigma;
            int  index;
            droop_to_now();
            common = (topp + topn) / 2;

            locate(common, 1'b0, index, fraction);
            sigma     = between(noise[index], noise[index+1], fraction);
            overdrive = topp - topn - between(offset[index], offset[index+1], fraction)
                      + sigma * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

            locate(common, 1'b1, index, fraction);
            decision_ns = between(delay_base[index], delay_base[index+1], fraction)
                        + between(delay_tau[index], delay_tau[index+1], fraction)
                          * $ln(1.0e-3 / ((overdrive < 0.0 ? -overdrive : overdrive) + 1.0e-30));
            if (decision_ns < 0.0)
                decision_ns = 0.0;
            if (decision_ns < half_period_ns)
                comp <= #(decision_ns) (overdrive > 0.0);
            else
                slow_decisions++;
        end
    end

endmodule
