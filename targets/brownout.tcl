# Brown-out monitor targets, SI units
kit             ihp-sg13g2
block           brownout

rail            1.2
rail_low        1.07
trip            1.08
hysteresis      0.020
vref            0.600
vref_tolerance  0.025
clock           1.0e6

trim_codes      32
trim_step       0.004
trip_error      0.006

max_current     12.0e-6
divider_current 2.0e-6
preamp_current  5.0e-6
offset          1.5e-3
max_area        20000.0e-12
