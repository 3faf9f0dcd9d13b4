# f0 = 10 kHz, Q = 5, band-pass centre gain -9, low-pass DC gain 1.8
name = "transfer_form"

[transfer]
denominator = [1.0, 12566.370614359172, 3947841760.4357243]
bandpass = -113097.33552923255
lowpass = 7106115168.784304
