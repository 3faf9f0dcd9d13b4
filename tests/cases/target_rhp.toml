name = "rhp"
[transfer]
denominator = [1.0, -12566.37, 3947841760.4]
bandpass = -113097.3
lowpass = 7106115168.8
