name = "bandpass_5"
kit = "ihp-sg13g2"

[section]
f0_hz = 10000.0
q = 5.0

[gains]
bandpass = -5.0
lowpass = 1.8
