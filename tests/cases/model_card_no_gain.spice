.model fantrace_fit fantrace
+ gain_pole1=4.0e5 gain_pole2=1.5e6
+ noise_white=40n noise_flicker=2.5e-13
