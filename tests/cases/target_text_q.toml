name = "text_q"
[section]
f0_hz = 1e4
q = "five"
[gains]
bandpass = -9.0
lowpass = 1.8
