name = "low_q"
kit = "ihp-sg13g2"

[section]
f0_hz = 10000.0
q = 0.4

[gains]
bandpass = -9.0
lowpass = 1.8
