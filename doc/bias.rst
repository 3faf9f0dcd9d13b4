Bias
====

The bias cell is not built yet. It will hold a constant-gm (beta-multiplier) reference with an rppd resistor RB and a start-up circuit, a PMOS mirror tree with one 5 uA output per op-amp (IB1 to IB3), and the rppd divider for VCM with a cap_cmim decoupling capacitor. Its ports are VDD, VSS, IB1, IB2, IB3 and VCM.

Start-up measurement
--------------------

The reference has two operating points, the running one and a zero-current one. bias_tran ramps VDD from 0 V in 10 us and divides the branch-1 current at 200 us by its operating-point value. That ratio proves nothing if the operating point itself is the zero-current state, because leakage over leakage is also close to 1. The bench must therefore follow two rules:

- The denominator comes from an operating point forced into the running state, with a .nodeset on the core's gate nodes taken from the sized design.
- The bench fails unless that running current agrees with the branch current that lepsizer predicts for the corner, within 10%.

With both, a start-up circuit that is too weak at one corner gives a ratio near 0 and fails the row, and a zero-current operating point fails the bench.
