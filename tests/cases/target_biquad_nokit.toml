name = "other_kit"
kit = "nokit"

[section]
f0_hz = 10000.0
q = 5.0

[gains]
bandpass = -9.0
lowpass = 1.8
