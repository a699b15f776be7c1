# test input: a tap code wider than its six bits
[codes]
ctle     = 8
gain     = 4
tap1     = 64
tap2     = 32
trim_a   = 128
trim_b   = 128
err_a    = 160
err_b    = 160
phase_ps = 40.0
