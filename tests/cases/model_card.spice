.model fantrace_fit fantrace
+ gain=9.98 gain_pole1=4.0e5 gain_pole2=1.5e6
+ supply_gain=2e-4 supply_zero1=20 supply_zero2=2e4 supply_pole1=3e5 supply_pole2=2e6 supply_nominal=1.8
+ offset_mid=16e-6 offset_drift=0.3e-6 offset_bow=0
+ weight0=172e-6 weight1=344e-6 weight2=690e-6 weight3=1.378e-3 weight4=2.76e-3 weight5=5.51e-3 weight6=11.0e-3
+ step_tc=1e-4 tref=27
+ noise_white=40e-9 noise_flicker=2.5e-13 supply_current=126e-6
