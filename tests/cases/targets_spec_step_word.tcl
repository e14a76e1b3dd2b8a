# Test case: specification's keys with a garbled trim step
kit             ihp-sg13g2
block           brownout

rail            1.2
trip            1.08
hysteresis      0.020

trim_codes      32
trim_step       4mV

max_current     12.0e-6
max_area        20000.0e-12
