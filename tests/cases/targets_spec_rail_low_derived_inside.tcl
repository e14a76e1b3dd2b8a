# Test case: derived lowest rail just inside its physical range
kit             ihp-sg13g2
block           brownout

rail            0.6
trip            0.5061
hysteresis      0.020
vref            0.3

trim_codes      32
trim_step       0.004

max_current     12.0e-6
max_area        20000.0e-12
