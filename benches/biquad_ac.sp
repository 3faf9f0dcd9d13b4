* biquad_ac: Q, centre gain against the drawn -R2/R1 and centre frequency of BP/IN
* The centre is where BP/IN is real and negative; Q is the centre over the -3 dB bandwidth.
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vin in 0 dc {vcm} ac 1
* trim code 71 (T6, T2, T1 and T0 high), at which R8 and R9 take their untrimmed value at tt
X1 vdd 0 in hp bp lp vdd vdd vdd 0 0 0 vdd biquad
* outputs and virtual grounds start at VCM; without this some mismatch draws find no operating point
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}

.control
set num_threads=1
* drawn -R2/R1, 18 units over 2
let drawn = -9
op
* 5 Hz steps over every corner's band
ac lin 2001 6k 16k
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
