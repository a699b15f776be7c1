# test input: a gain code wider than its three bits
[codes]
ctle     = 8
gain     = 8
tap1     = 32
tap2     = 32
trim_a   = 128
trim_b   = 128
err_a    = 160
err_b    = 160
phase_ps = 40.0
