// ==============================================================================
// texsar_analog_model.sv   real-number model of the converter's analog part
// ==============================================================================

`timescale 1ns/1ps

module texsar_analog_model #(
    // reference and array
    parameter real VREF           = 1.1,
    parameter real ALPHA          = 0.855,
    parameter real ALPHA_P        = ALPHA,
    parameter real ALPHA_N        = ALPHA,
    parameter real WEIGHT_P256    = 256.0,
    parameter real WEIGHT_P128    = 128.0,
    parameter real WEIGHT_P64A    = 64.0,
    parameter real WEIGHT_P64B    = 64.0,
    parameter real WEIGHT_P32     = 32.0,
    parameter real WEIGHT_P16     = 16.0,
    parameter real WEIGHT_P8      = 8.0,
    parameter real WEIGHT_P4      = 4.0,
    parameter real WEIGHT_P2      = 2.0,
    parameter real WEIGHT_P1      = 1.0,
    parameter real WEIGHT_N256    = 256.0,
    parameter real WEIGHT_N128    = 128.0,
    parameter real WEIGHT_N64A    = 64.0,
    parameter real WEIGHT_N64B    = 64.0,
    parameter real WEIGHT_N32     = 32.0,
    parameter real WEIGHT_N16     = 16.0,
    parameter real WEIGHT_N8      = 8.0,
    parameter real WEIGHT_N4      = 4.0,
    parameter real WEIGHT_N2      = 2.0,
    parameter real WEIGHT_N1      = 1.0,

    // sampling error, e = offset + gain v + c2 v^2 + c3 v^3 + (t0 + t1 v + t2 v^2) dv/dt
    parameter real SAMPLE_OFFSET  = 0.0,     // V
    parameter real SAMPLE_GAIN    = 0.0,
    parameter real SAMPLE_C2      = 0.0,     // 1/V
    parameter real SAMPLE_C3      = 0.0,     // 1/V^2
    parameter real SAMPLE_T0      = 0.0,     // s
    parameter real SAMPLE_T1      = 0.0,     // s/V
    parameter real SAMPLE_T2      = 0.0,     // s/V^2

    // flash threshold errors, V
    parameter real FLASH_ERROR_HIGH = 0.0,
    parameter real FLASH_ERROR_ZERO = 0.0,
    parameter real FLASH_ERROR_LOW  = 0.0,

    // main comparator, V
    parameter real OFFSET_C1      = 0.0,
    parameter real OFFSET_C2      = 0.0,
    parameter real OFFSET_C9      = 0.0,
    parameter real HYSTERESIS     = 0.0,     // trip shift after a positive decision, half of trip a - trip b
    parameter real NOISE_RMS      = 0.0,
    parameter bit  NOISE_ON       = 1'b0,
    parameter integer SEED        = 1
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       sample,
    input  logic       thr,
    input  logic       fire,
    input  logic       cmp_clk,
    input  logic [9:0] ctlp,
    input  logic [9:0] ctln,
    output logic       cmp_p,
    output logic       cmp_n,
    output logic [2:0] flash
);

    // ==========================================================================
    // Input slope
    // ==========================================================================
    // The slope is taken from the last two input changes, and only while they
    // are recent. A step long before the sampling instant has no slope.
    localparam real SLOPE_WINDOW = 5.0;       // ns

    real input_now, input_before;
    real time_now, time_before;

    initial begin
        input_now    = 0.0;
        input_before = 0.0;
        time_now     = -1.0e9;
        time_before  = -2.0e9;
    end

    always @(vinp or vinn) begin
        input_before = input_now;
        time_before  = time_now;
        input_now    = vinp - vinn;
        time_now     = $realtime;
    end

    function automatic real slope_at(input real at);
        if (at - time_before > SLOPE_WINDOW || time_now <= time_before) return 0.0;
        return (input_now - input_before) / ((time_now - time_before) * 1.0e-9);
    endfunction

    // ==========================================================================
    // Sampling
    // ==========================================================================
    real held;
    real level, slope;

    initial held = 0.0;

    always @(negedge sample) begin
        slope = slope_at($realtime);
        level = input_now + slope * ($realtime - time_now) * 1.0e-9;
        held  = level + SAMPLE_OFFSET + SAMPLE_GAIN * level
              + SAMPLE_C2 * level * level + SAMPLE_C3 * level * level * level
              + (SAMPLE_T0 + SAMPLE_T1 * level + SAMPLE_T2 * level * level) * slope;
    end

    // ==========================================================================
    // Array
    // ==========================================================================
    // A control bit at 1 pulls its group's bottom plate from vref to ground,
    // which lowers that top plate by its share of vref.
    function automatic real switched_p();
        return ctlp[9] * WEIGHT_P256 + ctlp[8] * WEIGHT_P128 + ctlp[7] * WEIGHT_P64A
             + ctlp[6] * WEIGHT_P64B + ctlp[5] * WEIGHT_P32  + ctlp[4] * WEIGHT_P16
             + ctlp[3] * WEIGHT_P8   + ctlp[2] * WEIGHT_P4   + ctlp[1] * WEIGHT_P2
             + ctlp[0] * WEIGHT_P1;
    endfunction

    function automatic real switched_n();
        return ctln[9] * WEIGHT_N256 + ctln[8] * WEIGHT_N128 + ctln[7] * WEIGHT_N64A
             + ctln[6] * WEIGHT_N64B + ctln[5] * WEIGHT_N32  + ctln[4] * WEIGHT_N16
             + ctln[3] * WEIGHT_N8   + ctln[2] * WEIGHT_N4   + ctln[1] * WEIGHT_N2
             + ctln[0] * WEIGHT_N1;
    endfunction

    function automatic real top_difference();
        return held - VREF / 512.0 * (ALPHA_P * switched_p() - ALPHA_N * switched_n());
    endfunction

    // ==========================================================================
    // Flash
    // ==========================================================================
    real threshold;

    initial begin
        flash     = 3'b000;
        threshold = 0.25 * (ALPHA_P + ALPHA_N) * VREF;
    end

    always @(posedge fire) begin
        flash[2] <= held > threshold + FLASH_ERROR_HIGH;
        flash[1] <= held > FLASH_ERROR_ZERO;
        flash[0] <= held > -threshold + FLASH_ERROR_LOW;
    end

    always @(negedge fire) flash <= 3'b000;

    // ==========================================================================
    // Main comparator
    // ==========================================================================
    // The offset follows the common mode, which falls with each comparison, so
    // comparisons 3 to 8 take it between those of comparisons 2 and 9.
    integer seed;
    integer comparison;
    real    trip, noise;
    logic   previous;

    initial begin
        seed       = SEED;
        comparison = 0;
        previous   = 1'b0;
        cmp_p      = 1'b0;
        cmp_n      = 1'b0;
    end

    always @(posedge sample) comparison = 0;

    function automatic real offset_at(input integer k);
        if (k <= 1) return OFFSET_C1;
        if (k >= 9) return OFFSET_C9;
        return OFFSET_C2 + (OFFSET_C9 - OFFSET_C2) * (k - 2) / 7.0;
    endfunction

    always @(posedge cmp_clk) begin
        comparison = comparison + 1;
        trip = offset_at(comparison);
        if (comparison > 1) trip = trip + (previous ? HYSTERESIS : -HYSTERESIS);
        noise = NOISE_ON ? NOISE_RMS * $dist_normal(seed, 0, 1000000) * 1.0e-6 : 0.0;
        previous = top_difference() + noise > trip;
        cmp_p <= previous;
        cmp_n <= !previous;
    end

    always @(negedge cmp_clk) begin
        cmp_p <= 1'b0;
        cmp_n <= 1'b0;
    end

endmodule
