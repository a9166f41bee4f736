# ----------------------------------------------------------------------------
# code_step.toml  hand-computed switch-node recharge cases
# ----------------------------------------------------------------------------
# start_v and tau_ns are given by bit, then by side (p, n). A node steps to
# its start level at the code edge and recharges as
# rest - (rest - start) * exp(-t / tau), so it crosses half of vbank at
# tau * ln(2 * (rest - start) / rest). The restart dips the band's own nodes
# by swing_v, 5 ns after the enable. The other band's bit 1 nodes sit at 0 V.

[[case]]
name   = "restart_dips"
rest_v = 0.64

[case.lo]
start_v  = [[-0.10, -0.08], [-0.12, -0.09]]
tau_ns   = [[12.0, 12.0], [40.0, 41.0]]
delay_ns = 45.0
swing_v  = 0.55

[case.hi]
start_v  = [[-0.06, -0.07], [-0.11, -0.13]]
tau_ns   = [[8.0, 8.5], [25.0, 24.0]]
delay_ns = 30.0
swing_v  = 0.62

[case.expected.lo]
recharge_lo_bit0_ns  = 10.0600
recharge_lo_bit1_ns  = 34.5999
code_to_enable_lo_ns = 45.0
release_low_lo_v     = -0.12
restart_low_lo_v     = -0.12774
bank_low_v           = -0.12774

[case.expected.hi]
recharge_hi_bit0_ns  = 6.7740
recharge_hi_bit1_ns  = 21.2938
code_to_enable_hi_ns = 30.0
release_low_hi_v     = -0.13
restart_low_hi_v     = -0.16495
bank_low_v           = -0.16495

[[case]]
name   = "release_dip_high_band"
rest_v = 0.66

[case.lo]
start_v  = [[-0.05, -0.05], [-0.20, -0.18]]
tau_ns   = [[15.0, 16.0], [30.0, 30.0]]
delay_ns = 38.0
swing_v  = 0.75

[case.hi]
start_v  = [[-0.09, -0.10], [-0.14, -0.12]]
tau_ns   = [[10.0, 10.0], [33.0, 35.0]]
delay_ns = 42.0
swing_v  = 0.50

[case.expected.lo]
recharge_lo_bit0_ns  = 12.2588
recharge_lo_bit1_ns  = 28.7352
code_to_enable_lo_ns = 38.0
release_low_lo_v     = -0.20
restart_low_lo_v     = -0.29512
bank_low_v           = -0.29512

[case.expected.hi]
recharge_hi_bit0_ns  = 8.3423
recharge_hi_bit1_ns  = 30.1070
code_to_enable_hi_ns = 42.0
release_low_hi_v     = -0.14
restart_low_hi_v     = -0.04366
bank_low_v           = -0.14
