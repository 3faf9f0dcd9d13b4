* bias_dc: branch currents into the op-amps' bias diodes, start-up current and VCM
* The op-amps run from their own supply, so that idd_bias holds the bias cell and the three branch currents it delivers.
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
X1 vdd 0 b1 b2 b3 vcm bias
Vb1 b1 l1 0
Vb2 b2 l2 0
Vb3 b3 l3 0
XA1 vdda 0 vcm o1 o1 l1 opamp
XA2 vdda 0 vcm o2 o2 l2 opamp
XA3 vdda 0 vcm o3 o3 l3 opamp
* VCM forced to VDD in the second operating point, which turns the start-up pull-up off
Vforce force 0 {vdd}
Rforce force vcm 1e15

.control
set num_threads=1
op
let i_branch1_ua = 1e6*i(vb1)
let i_branch2_ua = 1e6*i(vb2)
let i_branch3_ua = 1e6*i(vb3)
let vcm_v = v(vcm)
let idd_running = -i(vdd)
let vdd_v = v(vdd)
echo "i_branch1_ua = $&i_branch1_ua"
echo "i_branch2_ua = $&i_branch2_ua"
echo "i_branch3_ua = $&i_branch3_ua"
echo "vcm_v = $&vcm_v"
alter rforce = 1
op
let idd_forced = -i(vdd)
let i_forced = -i(vforce)
* the upper divider half carried (VDD - VCM) over R; the forced run gives VDD over the lower half
let i_startup_ua = 1e6*((op1.idd_running - idd_forced) - (op1.vdd_v - op1.vcm_v)/op1.vdd_v*i_forced)
let idd_bias_ua = 1e6*op1.idd_running
echo "i_startup_ua = $&i_startup_ua"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
