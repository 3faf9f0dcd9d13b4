name = "low_q"
[section]
f0_hz = 1e4
q = 0.5
[gains]
bandpass = -9.0
lowpass = 1.8
