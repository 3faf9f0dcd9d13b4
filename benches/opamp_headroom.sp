* opamp_headroom: input range of the op-amp as a unity follower with its load, and the tail at VCM; crossings only
.param vcm={vdd/2}
.csparam top={vdd}
Vdd vdd 0 {vdd}
Vin inp 0 {vcm}
Ibias vdd ib 5u
X1 vdd 0 inp out out ib opamp
Rload out mid 160k
Vmid mid 0 {vcm}

.control
set num_threads=1
op
let tail_v = v(x1.tail)
echo "tail_v = $&tail_v"
dc vin 0 $&top 0.01
* the follower holds within 10 mV and with a slope near one over its range; at a rail the output only sticks
let slope = deriv(v(out))
let held = (abs(v(out) - v(inp)) lt 0.01) * (slope gt 0.99)
let follower_low_v = vecmin((1 - held) * 10 + held * v(inp))
let follower_high_v = vecmax(held * v(inp))
echo "follower_low_v = $&follower_low_v"
echo "follower_high_v = $&follower_high_v"
.endc
.end
