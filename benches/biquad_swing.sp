* biquad_swing: output noise of BP and LP from 10 Hz to 100 kHz, and BP at the centre for two input amplitudes around the 1% THD point
* lepsizer.swing, the post script, finds the BP amplitude of 1% THD and the dynamic range from the waveforms.
.param vcm={vdd/2}
.csparam vcm={vcm}
* points a period of the transient
.param points=128
.csparam points={points}
Vdd vdd 0 {vdd}
Vin in 0 dc {vcm} ac 1 sin({vcm} 0 10k)
* trim code 71 (T6, T2, T1 and T0 high), at which R8 and R9 take their untrimmed value at tt
X1 vdd 0 in hp bp lp vdd vdd vdd 0 0 0 vdd biquad
* outputs and virtual grounds start at VCM; without this some draws find no operating point
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
set middle = "$&vcm"
op
noise v(bp) vin dec 50 10 100k
setplot noise2
let noise_bp_uv = 1e6*onoise_total
echo "noise_bp_uv = $&noise_bp_uv"
noise v(lp) vin dec 50 10 100k
setplot noise4
let noise_lp_uv = 1e6*onoise_total
echo "noise_lp_uv = $&noise_lp_uv"
ac lin 2001 6k 16k
let bpim = imag(v(bp))
meas ac centre when bpim=0
set centre = "$&centre"
* 1.2 ms for Q = 5 to settle, then four periods
let step = 1/(points*$centre)
let stop = 1.2m + 4/$centre
set step = "$&step"
set stop = "$&stop"
* input amplitudes in V; BP is nine times as large
foreach amplitude 0.19 0.205
  alter @vin[sin] = [ $middle $amplitude $centre ]
  tran $step $stop 1.2m $step
  linearize v(bp)
  wrdata swing_$amplitude v(bp)
end
echo "swing_centre_hz = $centre"
.endc
.end
