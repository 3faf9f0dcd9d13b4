The report's figures, recomputed
================================

The biquad is the circuit of Fig. 6 in State-Variable Synthesis for
Insensitive Integrated Circuit Transfer Functions (Kerwin, Huelsman and
Newcomb). ``lepsizer.paper`` derives that circuit's transfer functions and
sensitivities again and prints every figure of Secs. III to VII beside the
printed value, with the difference and a verdict. A difference beyond the
row's tolerance must carry a recorded explanation (an OCR fault of our copy, a
misprint, an approximation of the report, or a disagreement with it), or the
command returns 1. The figures below come from ``python3 -m lepsizer.paper``
in the project venv, which printed 54 rows with 12 explained differences and
none unexplained. ``lepsizer paper`` runs the same function.

We worked from an OCR copy of the report and have not seen the printed page.
Where a printed expression is wrong, calling it an OCR fault or a misprint
rests on the reasoning given below, not on the original.

Model
-----

Fig. 6 is solved by nodal analysis in sympy. An ideal op-amp adds the equation
V+ = V-, an op-amp of gain K adds e_out = K (V+ - V-), and KCL is written at
every other node.

=========================== ========================================================= ======
Op-amp                      Connections                                               Output
=========================== ========================================================= ======
A0, summer                  R1 from e_i and R2 from e2 to +, R3 from e3 and R from e4 e4
A1, integrator (Fig. 3a)    R8 from e4 to -, C1 from - to e2, + grounded              e2
A2, integrator (Fig. 3a)    R9 from e2 to -, C2 from - to e3, + grounded              e3
Output summer (Fig. 4)      R4 from e4 and R5 from e3 to +, R7 from e2 and R6 from e1 e1
=========================== ========================================================= ======

The summers' resistors R3 and R, and R7 and R6, go to the inverting input.
The report does not give the wiring of the output summer, so we read it back
from Eq. 6a. Its numerator makes e1 = c4 e4 + c2 e2 + c3 e3 with
c4 = R5 (R6 + R7) / ((R4 + R5) R7), c2 = -R6 / R7 and
c3 = R4 (R6 + R7) / ((R4 + R5) R7). In Eq. 4c only the negative input gives a
negative weight, and -R6/R7 names R7 as the input resistor and R6 as the
feedback. The positive inputs are then scaled by 1 + R6/R7 = (R6 + R7)/R7, and
c4/c3 = R5/R4 puts e4 on R4 and e3 on R5. The report's own remarks fit this
wiring: R4 and R7 going to infinity leaves T3, R4 and R6 going to zero leaves
e4, and moving R7 to the junction of R4 and R5 flips the sign of the p term.
Eq. 6e, the normalized form, agrees with the same wiring.

For finite gain, A1 and A2 have gains K1 and K2, which reproduces the
integrator of Eq. 12 exactly. The summers stay ideal, as in the report's
Eq. 13a. The numerical cases use R = R3 = R1 = 1 and R8 C1 = R9 C2 = 1, so
w0 = 1, and R2 = 2 Q - 1 sets the ideal (drawn) Q.

Sensitivities are ``S = (x/|F|) d|F|/dx``, taken as ``Re(x F'/F)`` at p = j w0
with the frequency held at w0 while x moves. Eq. 8 prints T(p) in the
denominator where the magnitude is meant. Holding the frequency is the reading
under which Eqs. 10a and 10b hold. If w0 moved with the part, ``|D(j w0)|``
would be w0 R9 C2 times the damping term, which gives -1/2 for R8 and C1 and
+1/2 for R9 and C2. With finite gain, w0 is where alpha w^2 = gamma in
D(p) = alpha p^2 + beta p + gamma, the definition of Eq. 7, and
Q = sqrt(alpha gamma)/beta.

Symbolic rows must agree exactly. The measured K, printed as approximately
1,500, carries two figures, so those rows allow 50. Eqs. 14b to 15 allow 1% of
1/3, Eq. 17 allows 0.5, and the centre-gain claim at the end of Sec. VI allows
0.005 percentage points.

Figures that agree
------------------

================ ======================================================= ======================
Equation         Quantity                                                Result
================ ======================================================= ======================
6a, 6c, 6e to 6g T1, T3 and the normalized forms                         equal to the printed
6d, 7            T2(j w0) = -R2/R1, w0                                   equal to the printed
9a, 9b           S of ``|T1(j w0)|`` and ``|T2(j w0)|`` to R, R3, R1, R2 0, 0, -1, +1
Sec. VI          S of ``|T2(j w0)|`` to R8, R9, C1, C2 (not printed)     0
10a, 10b         S of ``|D(j w0)|`` to R8, C1 and to R9, C2              0 and 1
11               S of w0 to R8, R9, C1, C2                               -1/2
14a              S of ``|D(j w0)|`` to K1 from the first-order D(p)      equal to the printed
14b to 15        S of ``|D(j w0)|`` and ``|T3(j w0)|`` to K1 and K2      ±0.3336 and ±0.3338
17               Qmax at K1 = K2 = 1500, exact Eq. 12 integrators        750.0002
Sec. IV          n = 2: capacitors, transistors, resistors               2, 12, 22 or 28
Sec. IV          any n: 3(n+2), 6n+10, 9n+10                             equal to the printed
================ ======================================================= ======================

The Sec. IV counts come from n integrators, n + 2 op-amps of three transistors
and three resistors each (Ra, Rb, Rc of Fig. 2), two summers of n + 1 inputs
and a feedback resistor, and one resistor per Fig. 3a integrator or four per
Fig. 3b integrator. Fig. 6 itself has the ten named resistors and four
op-amps, 22 in all, as the formula gives for n = 2.

In Eqs. 14a to 15, Q is the realized Q, sqrt(alpha gamma)/beta of the
finite-gain D(p). A realized Q of 500 at K = 1500 needs a drawn Q of 1500.
S to K2 is the larger of the two because 1/K2 also multiplies the damping term.
Eq. 17 also needs R8 C1 = R9 C2 and R = R3. In general the first-order D(p)
gives Qmax = sqrt(R8 C1 R9 C2 R/R3) / (R9 C2/K1 + R8 C1/K2).

Differences from the printed text
---------------------------------

**Eq. 6b, sign (OCR fault).** The derived T2(p) is the printed 6b times -1. The
report's Eq. 6d (T2(j w0) = -R2/R1, which follows from 6b at w0) and Eq. 6f (6b
normalized) both carry the minus, so the authors had it. We class it as an OCR
fault, because a lone minus before a display fraction is a character OCR drops
easily. A misprint in the original would leave the same copy.

**Eq. 9a, R1 for R (OCR fault).** Our copy prints S of ``|T1(j w0)|`` to R1 as 0,
which contradicts Eq. 9b (-1) and the text ("lack of sensitivity to changes in
R or R3"). With R in place of R1 the row agrees. This is the fault the
reference list records.

**Eq. 13a, missing damping term (misprint).** To first order in 1/K the
derived p coefficient is R9 C2 [R1 (R + R3)/(R3 (R1 + R2)) + 1/K1 +
(R8 C1/(R9 C2) + R1 (R + R3)/(R3 (R1 + R2)))/K2]. The printed one lacks the
first term, the ideal damping of Eq. 6c. Without it Eq. 13a does not reduce to
the denominator of Eqs. 6 as K grows and gives an infinite Q for any R1, while
Eqs. 14a and 17 both use the term. The K terms themselves are right: 1/K1
multiplies R9 C2, and 1/K2 multiplies R8 C1 and the damping term. We take this
as a misprint of the report, since a whole two-level fraction is missing, but
the copy cannot prove it.

**Eq. 13a, dropped 1/K terms (approximation).** The derived p^2 coefficient is
R8 C1 R9 C2 (1 + 1/K1)(1 + 1/K2) and the constant gains R1 (R + R3)/(K2 R3
(R1 + R2)) + 1/(K1 K2). These move w0 and Q by order 1/K, not Q/K, and the
report says its D(p) holds "to a high degree of approximation". The exact
terms are kept in every numerical row.

**Eqs. 3a and 3b (approximations).** With Ie1 = Vo/Rb = Ie3 = Vo/Rc = 0.75 mA and
Ie2 = 0.5 V/Ra = 50 uA, re1 = re3 = 34.7 Ohm and re2 = 520 Ohm.

========================= ========== ======== ===================
Estimate                  Printed    Derived  Difference
========================= ========== ======== ===================
Eq. 3a, beta Rc / re2     1500       1154     -23%
Eq. 3b                    1500       1686     +12%
Eq. 3b over Eq. 3a        1          1.461    +46%
========================= ========== ======== ===================

The report calls Eq. 3a a rough estimate of a measured K, so we record its
-23% as an approximation. It says Eq. 3b agrees with Eq. 3a when Ra > beta re3 and
re1 is about re2/2. At its own currents beta re3 = 2.08 kOhm against
Ra = 10 kOhm, but re1 = 34.7 Ohm against re2/2 = 260 Ohm, so the second
condition fails and the two estimates differ by 46%. They bracket the measured
value.

Where our derivation disagrees with the report
----------------------------------------------

The report states at the end of Sec. VI that T2(j w0) stays -R2/R1 with K1 and
K2 included, so that amplifier gains have no effect on the centre gain. It
does not hold for finite gain. Every finite-gain term of D(p) lands in beta,
the damping term, while the band-pass numerator R9 C2 p only gains a factor
1 + 1/K2 and a constant term of order 1/K2, which is in quadrature at w0. The
centre gain therefore falls with the realized Q, T2(j w0) = -(R2/R1) Q/Qdrawn to first
order, which is about -2Q/K for K1 = K2 = K.

=================================== ===================== ===============
Case                                T2(j w0) error         Q error
=================================== ===================== ===============
K = 1000, drawn Q = 5               -0.990%                -0.980%
K = 4000, drawn Q = 5               -0.249%                -0.247%
K = 1500, drawn Q = 500             -40.0%                 -40.0%
K = 1500, realized Q = 500 (Eq. 15) -66.7%                 -66.7%
=================================== ===================== ===============

The two errors part by about 1/(2 Qdrawn K), from the (1 + 1/K) factors of
Eq. 12. In the report's own example the realized Q is 300 when 500 is drawn,
and the centre gain is a third of -R2/R1 when 500 is realized. The design
therefore cannot rely on the claim. It takes the centre-gain error as the
Q error, which is why the op-amp is designed for a gain of 72 dB or more (the
K = 4000 row).

What was not done
-----------------

The numbers come from the symbolic model above only. No ngspice run, no lcapy
model and no op-amp with finite bandwidth enters this module. The summers'
own finite gain, which the report leaves out of Eq. 13a, is left out here too.

Tests
-----

tests/test_paper.py checks that every row agrees within its tolerance or is one
of the twelve listed and explained differences, that Eq. 15 gives about 1/3 for
both gains, that the larger S follows the smaller of K1 and K2 given in either
order, that Eq. 17 gives 750, the counts for n = 2, that the centre-gain error
equals the Q error within 1/(Q K) at K = 50, 1000, 4000 and 1500, that a
realized Q just under Qmax is reached and one just over it fails, and that
garbled input (a negative or infinite K, a zero resistor, n below 1, a drawn Q
of 1/2) raises ValueError.
