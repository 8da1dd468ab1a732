// =============================================================================
// model_parameters.svh
// Made-up rough parameters for the logic testbench
// =============================================================================

// A made-up test set, not fitted from any simulation. It gives the model a
// gain error near 1 %, unequal bank weights on the two sides, an offset of a
// few mV that moves with common mode, 0.3 mV rms noise and decisions of tens
// of ns, so the seeded random run of the logic testbench sees codes that an
// ideal quantiser would not give.

vref           = 0.9;
half_period_ns = 500.0;

bank_p[0]      = 0.006990;
bank_p[1]      = 0.013890;
bank_p[2]      = 0.027880;
bank_p[3]      = 0.055650;
bank_p[4]      = 0.111480;
bank_p[5]      = 0.222650;
bank_p[6]      = 0.445700;
bank_slope_p   = 0.015;

bank_n[0]      = 0.006940;
bank_n[1]      = 0.013960;
bank_n[2]      = 0.027770;
bank_n[3]      = 0.055690;
bank_n[4]      = 0.111200;
bank_n[5]      = 0.222480;
bank_n[6]      = 0.445100;
bank_slope_n   = 0.012;

sample_offset       = 0.0006;
sample_gain         = 0.998;
sample_square       = 0.004;
sample_cube         = -0.02;
sample_lag_ns       = 0.8;
sample_common_shift = -0.002;

droop_offset = -2.0e-8;
droop_slope  = 1.0e-8;

comparator_points = 3;
comparator_cm[0]  = 0.01;
comparator_cm[1]  = 0.1;
comparator_cm[2]  = 0.45;
offset[0]         = 0.0032;
offset[1]         = 0.0026;
offset[2]         = 0.0019;
noise[0]          = 0.0003;
noise[1]          = 0.0003;
noise[2]          = 0.0003;

delay_points  = 2;
delay_cm[0]   = 0.01;
delay_cm[1]   = 0.45;
delay_base[0] = 28.0;
delay_base[1] = 18.0;
delay_tau[0]  = 3.5;
delay_tau[1]  = 2.5;
