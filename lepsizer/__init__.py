"""Sizing of a state-variable biquad and its bias on IHP SG13G2 3.3 V devices."""
