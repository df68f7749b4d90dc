# ---------------------------------------------------------------------------
# two_tone.toml    synthetic two-tone records for the spectral tests
# ---------------------------------------------------------------------------
# Amplitudes are peak volts, and 10 mV peak is -30.0 dBm into 50 ohm. Spur
# levels are dBc against the weaker tone. Each record is written with time
# steps that wander by up to jitter of the step, as ngspice's are.

# the combiner bench's record, tones on their nominals
[[record]]
name        = "combiner_window"
f1          = 0.99e9
f2          = 1.00e9
amplitude1  = 0.010
amplitude2  = 0.00707946
spur_2f2_f1 = -66.0
spur_2f1_f2 = -72.0
offset      = 0.0
dc          = 0.45
harmonic    = 0.0
start       = 30e-9
stop        = 430e-9
step        = 5e-12
jitter      = 0.3
tone1_dbm   = -30.0
tone2_dbm   = -33.0

# a 1 us record after lock, both tones 0.3 MHz above nominal and a strong
# second harmonic of the first
[[record]]
name        = "locked_record"
f1          = 0.99e9
f2          = 1.00e9
amplitude1  = 0.00794328
amplitude2  = 0.0112202
spur_2f2_f1 = -55.0
spur_2f1_f2 = -61.0
offset      = 0.3e6
dc          = 0.0
harmonic    = 0.001
start       = 2.7e-6
stop        = 3.7e-6
step        = 10e-12
jitter      = 0.5
tone1_dbm   = -32.0
tone2_dbm   = -29.0

# one and a half periods of the spacing, which must be refused
[[short]]
name   = "truncated"
f1     = 0.99e9
f2     = 1.00e9
length = 150e-9
step   = 10e-12
