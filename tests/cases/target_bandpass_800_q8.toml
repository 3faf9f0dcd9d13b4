# band-pass at 800 Hz and Q 8, past the MIM budget at the largest R8
name = "bandpass_800_q8"
kit = "ihp-sg13g2"

[section]
f0_hz = 800.0
q = 8.0

[gains]
bandpass = -15.0
lowpass = 1.875
