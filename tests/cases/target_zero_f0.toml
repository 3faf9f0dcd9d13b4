name = "zero_f0"
[section]
f0_hz = 0.0
q = 5.0
[gains]
bandpass = -9.0
lowpass = 1.8
