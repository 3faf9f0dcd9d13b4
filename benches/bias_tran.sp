* bias_tran: branch-1 current 200 us after a supply ramp of 10 us (ramp), over the operating point forced into the running state
* The operating point takes the DC value of VDD; the transient starts from the ramp's 0 V.
.param ramp=10u
* read 200 us after the ramp ends; a 1 ms ramp has VDD at 0.66 V at 200 us
.csparam settle={ramp+200u}
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
X1 vdd 0 b1 b2 b3 vcm bias
Vb1 b1 l1 0
XA1 vdd 0 vcm o1 o1 l1 opamp
XA2 vdd 0 vcm o2 o2 b2 opamp
XA3 vdd 0 vcm o3 o3 b3 opamp
.nodeset v(x1.nb)={nodeset_nb} v(x1.pb)={nodeset_pb}
.param nodeset_nb=0.57 nodeset_pb=2.26

.control
set num_threads=1
op
let i_running_ua = 1e6*i(vb1)
echo "i_running_ua = $&i_running_ua"
tran 0.1u $&settle 0 0.5u
meas tran i_settled find i(vb1) at=$&settle
let startup_ratio = 1e6*i_settled/op1.i_running_ua
echo "startup_ratio = $&startup_ratio"
.endc
.end
