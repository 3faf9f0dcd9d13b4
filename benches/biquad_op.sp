* biquad_op: supply current with the input at mid-supply, bias and reference included
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vin in 0 {vcm}
X1 vdd 0 in hp bp lp biquad
* outputs and virtual grounds start at VCM; without this some mismatch draws find no operating point
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
.endc
.end
