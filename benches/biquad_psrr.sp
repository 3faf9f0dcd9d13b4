* biquad_psrr: supply rejection from VDD to BP at the centre and to LP at 10 Hz, and the low-pass gain at 10 Hz
* The centre is found as in biquad_ac; then the AC source moves from IN to VDD.
.param vcm={vdd/2}
Vdd vdd 0 dc {vdd} ac 0
Vin in 0 dc {vcm} ac 1
* trim code 71 (T6, T2, T1 and T0 high), at which R8 and R9 take their untrimmed value at tt
X1 vdd 0 in hp bp lp vdd vdd vdd 0 0 0 vdd biquad
* outputs and virtual grounds start at VCM; without this some draws find no operating point
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}

.control
set num_threads=1
op
ac lin 2001 6k 16k
let bpim = imag(v(bp))
meas ac centre when bpim=0
* a variable outlives the plot
set centre = "$&centre"
ac lin 1 10 10
let lp_dc_gain = mag(v(lp))
* drawn (1 + R/R3) R2/(R1 + R2)
let lp_gain_error_pct = 100*(lp_dc_gain/1.8 - 1)
echo "lp_dc_gain = $&lp_dc_gain"
echo "lp_gain_error_pct = $&lp_gain_error_pct"
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 $centre $centre
let psrr_bp_db = -db(v(bp))
echo "psrr_bp_db = $&psrr_bp_db"
ac lin 1 10 10
let psrr_lp_db = -db(v(lp))
echo "psrr_lp_db = $&psrr_lp_db"
.endc
.end
