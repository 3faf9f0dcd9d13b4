name = "garbled"
[section
f0_hz = 1e4
