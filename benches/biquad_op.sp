* biquad_op: supply current with the input at mid-supply, bias and reference included
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vin in 0 {vcm}
* trim code 71 (T6, T2, T1 and T0 high), at which R8 and R9 take their untrimmed value at tt
X1 vdd 0 in hp bp lp vdd vdd vdd 0 0 0 vdd biquad
* outputs and virtual grounds start at VCM; without this some mismatch draws find no operating point
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
.endc
.end
