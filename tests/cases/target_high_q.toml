name = "high_q"
[section]
f0_hz = 1e4
q = 2000.0
[gains]
bandpass = -9.0
lowpass = 1.8
