// =============================================================================
// model_parameters.svh
// Ideal parameters of the converter model
// =============================================================================

// Unit gain, no offset, no noise and instant decisions, for the directed
// run of the logic testbench that compares codes with an ideal quantiser.

vref           = 0.9;
half_period_ns = 500.0;

bank_p[0]      = 0.00703125;
bank_p[1]      = 0.0140625;
bank_p[2]      = 0.028125;
bank_p[3]      = 0.05625;
bank_p[4]      = 0.1125;
bank_p[5]      = 0.225;
bank_p[6]      = 0.45;
bank_slope_p   = 0.0;

bank_n[0]      = 0.00703125;
bank_n[1]      = 0.0140625;
bank_n[2]      = 0.028125;
bank_n[3]      = 0.05625;
bank_n[4]      = 0.1125;
bank_n[5]      = 0.225;
bank_n[6]      = 0.45;
bank_slope_n   = 0.0;
bank_coupling  = 0.0;

sample_offset       = 0.0;
sample_gain         = 1.0;
sample_square       = 0.0;
sample_cube         = 0.0;
sample_lag_ns       = 0.0;
sample_common_shift = 0.0;

droop_offset = 0.0;
droop_slope  = 0.0;

comparator_points = 1;
comparator_cm[0]  = 0.45;
offset[0]         = 0.0;
noise[0]          = 0.0;

delay_points  = 1;
delay_cm[0]   = 0.45;
delay_base[0] = 0.0;
delay_tau[0]  = 0.0;
