name = "high_f0"
kit = "ihp-sg13g2"

[section]
f0_hz = 200000.0
q = 5.0

[gains]
bandpass = -9.0
lowpass = 1.8
