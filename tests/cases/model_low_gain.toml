# Cases of test_q_formula_against_ngspice_at_low_gain. The op-amps are VCVS
# without a pole and Rz, Cx and the body capacitance are zero, so the closed-form
# Q is exact and any change to its gain term shows. Elements not listed keep the
# values of Fig. 6 with the plan's R and C. K lists K0, K1, K2. q, where given,
# is the figure the case stands for (design-review finding 5, the report's
# Eq. 15), checked within 1%.

[[case]]
name = "gain_20"
K = [20.0, 20.0, 20.0]
q = 3.4

[[case]]
name = "gain_50"
K = [50.0, 50.0, 50.0]
q = 4.2

# Unequal integrators and gains, in both orders
[[case]]
name = "slow_first_low_second"
C1 = 30e-12
K = [50.0, 50.0, 20.0]

[[case]]
name = "slow_first_low_first"
C1 = 30e-12
K = [50.0, 20.0, 50.0]

[[case]]
name = "summer_low"
R = 150e3
K = [20.0, 50.0, 50.0]

# The report's Eq. 15 case, K = 1500 realising Q = 500
[[case]]
name = "eq15"
R1 = 1e3
R2 = 3e6
K = [1500.0, 1500.0, 1500.0]
q = 500.0
