# Test characterisation settings: a 3 by 3 grid
[grid]
slews_ns = [0.02, 0.1, 0.5]
load_min_pf = 0.001
load_max_pf_per_drive = 0.02
loads = 3

[thresholds]
delay_pct = 50
slew_low_pct = 20
slew_high_pct = 80

[bench]
start_ps = 20
steps_per_ramp = 50
step_max_ps = 5
stop_ohm_per_drive = 10000
stop_time_constants = 5
settle_pct = 1
settle_tries = 5
max_steps = 1000000
gmin = 1e-15
capacitance_slew_ns = 0.1
