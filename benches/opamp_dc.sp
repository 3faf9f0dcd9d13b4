* opamp_dc: input offset as a unity-gain follower at VCM = 1.65 V
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vcm inp 0 {vcm}
Ibias vdd ib 5u
X1 vdd 0 inp out out ib opamp
Rload out inp 160k

.control
set num_threads=1
op
let offset_mv = 1000*(v(out) - v(inp))
let idd_ua = -1e6*i(vdd)
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
