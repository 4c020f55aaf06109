.model fantrace_fit fantrace
+ gain=9.98 gain_pole1=4.0e5
+ noise_white=4x0e-9 noise_flicker=2.5e-13
