# ---------------------------------------------------------------------------
# lines.toml    synthetic tank and control records for the line tests
# ---------------------------------------------------------------------------
# Tank amplitudes are peak volts of the difference, lines dBc against their
# own carrier, ripple peak millivolts. Every level differs from its mirror so
# that a swapped side or offset shows.

[record]
start  = 2.7e-6
stop   = 3.7e-6
step   = 5e-12
jitter = 0.3

[tank1]
carrier   = 0.98870e9
amplitude = 0.78
lower10   = -81.0
upper10   = -74.0
lower20   = -77.0
upper20   = -58.0

[tank2]
carrier   = 0.99870e9
amplitude = 0.74
lower10   = -62.0
upper10   = -55.0
lower20   = -70.0
upper20   = -66.0

[vctrl]
dc      = 0.62
ripple1 = 0.30
ripple2 = 0.08
