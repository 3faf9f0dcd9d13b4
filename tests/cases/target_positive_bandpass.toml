name = "positive_bandpass"
[section]
f0_hz = 1e4
q = 5.0
[gains]
bandpass = 9.0
lowpass = 1.8
