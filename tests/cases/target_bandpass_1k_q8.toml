# band-pass at 1 kHz and Q 8, whose C1 and C2 at the targets' R8 would break MIM.gR
name = "bandpass_1k_q8"
kit = "ihp-sg13g2"

[section]
f0_hz = 1000.0
q = 8.0

[gains]
bandpass = -15.0
lowpass = 1.875
