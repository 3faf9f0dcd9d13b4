* biquad_code: Q, centre gain and centre frequency of the trimmed biquad at one code
* Bits b0 to b6 are 0 or 1; Tk sits at VDD where bk is 1 and closes segment k.
.param vcm={vdd/2}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1
Vdd vdd 0 {vdd}
Vin in 0 dc {vcm} ac 1
Vt0 t0 0 {vdd*b0}
Vt1 t1 0 {vdd*b1}
Vt2 t2 0 {vdd*b2}
Vt3 t3 0 {vdd*b3}
Vt4 t4 0 {vdd*b4}
Vt5 t5 0 {vdd*b5}
Vt6 t6 0 {vdd*b6}
X1 vdd 0 in hp bp lp t0 t1 t2 t3 t4 t5 t6 biquad
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}

.control
set num_threads=1
let drawn = -9
op
* 4 Hz steps over every code at every corner
ac lin 4001 4k 20k
let bpre = real(v(bp))
let bpim = imag(v(bp))
let bpmag = mag(v(bp))
meas ac centre when bpim=0
meas ac hcentre find bpre when bpim=0
meas ac peak max bpmag
let edge = peak/sqrt(2)
meas ac lower when bpmag=edge rise=1
meas ac upper when bpmag=edge fall=1
let q = centre/(upper - lower)
let bp_gain_error_pct = 100*(hcentre/drawn - 1)
let f0_error_pct = 100*(centre/10k - 1)
echo "q = $&q"
echo "bp_gain_error_pct = $&bp_gain_error_pct"
echo "f0_error_pct = $&f0_error_pct"
.endc
.end
