[[spec]]
name = "loop_stability"
figure = "ringdown.decay_ratio"
max = 0.4

[[spec]]
name = "bandwidth_widest"
figure = "bandwidth.widest_mhz"
min = 17

[[spec]]
name = "bandwidth_narrowest"
figure = "bandwidth.narrowest_mhz"
max = 9

[[spec]]
name = "bandwidth_narrowest"
figure = "bandwidth.narrowest_mhz"
max = 7
