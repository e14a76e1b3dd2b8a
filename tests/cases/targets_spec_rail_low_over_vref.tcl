# Test case: lowest rail just above the default reference
kit             ihp-sg13g2
block           brownout

rail            1.2
trip            1.08
hysteresis      0.020

trim_codes      32
trim_step       0.004

max_current     12.0e-6
max_area        20000.0e-12
rail_low        0.6001
