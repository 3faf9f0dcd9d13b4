* biquad_trim: f0 trim search on T0 to T6, and the code found at 27 C held at the corner
* Both searches follow lepsizer.trim.search. Q, centre gain and f0 at the trimmed code are measured as in biquad_ac.
.param vcm={vdd/2}
.csparam high={vdd}
Vdd vdd 0 {vdd}
Vin in 0 dc {vcm} ac 1
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
X1 vdd 0 in hp bp lp t0 t1 t2 t3 t4 t5 t6 biquad
* outputs and virtual grounds start at VCM; without this some mismatch draws find no operating point
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}

.control
set num_threads=1
* drawn -R2/R1, 18 units over 2
let drawn = -9
* The header's .temp also sets the variable temp. option temp moves the analyses to another
* temperature; set temp would change nothing. The code sources are altered in place, with no reset,
* which would reload the netlist for every trial.
let own = $temp
* Vectors made before the first analysis live in the constants plot, which destroy all keeps.
let known = vector(128)*0
let errors = vector(128)
let pass = 0

* the corner's search aimed at 0 %, then the one at 27 C aimed at +0.5 %
while pass < 2
  let aim = 0
  let temperature = own
  if pass = 1
    let aim = 0.5
    let temperature = 27
  end
  * a corner at 27 C keeps the first search's figures
  if temperature <> own
    let known = vector(128)*0
  end
  let code = 0
  let step = 0

  * trial bits from T6 down, then the code found and the one above it
  while step < 9
    if step < 7
      let trial = code + 2^(6 - step)
    else
      let trial = code + step - 7
    end
    if trial < 128
      if known[trial] = 0
        * code bits
        let bit = 0
        while bit < 7
          let level = floor(trial/2^bit) - 2*floor(trial/2^(bit + 1))
          let volts = high*level
          alter vt$&bit dc = $&volts
          let bit = bit + 1
        end
        option temp=$&temperature
        * log steps of 1.2 % over every code at every corner; the zero crossing is interpolated
        ac dec 200 6.3k 16k
        let bpim = imag(v(bp))
        meas ac centre when bpim=0
        let error = 100*(centre/10k - 1)
        let errors[trial] = error
        let known[trial] = 1
        echo "trial code $&trial at $&temperature C, f0 error $&error %"
        destroy all
      end
      if step < 7 & errors[trial] <= aim
        let code = trial
      end
    end
    let step = step + 1
  end

  * nearer of the two, a tie keeping the lower
  if code < 127
    if abs(errors[code + 1] - aim) < abs(errors[code] - aim)
      let code = code + 1
    end
  end

  * found code at the corner's temperature
  let bit = 0
  while bit < 7
    let level = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
    let volts = high*level
    alter vt$&bit dc = $&volts
    let bit = bit + 1
  end
  option temp=$&own
  * 10 Hz steps around 10 kHz, where every trimmed and held centre lies
  ac lin 451 8k 12.5k
  let bpre = real(v(bp))
  let bpim = imag(v(bp))
  let bpmag = mag(v(bp))
  meas ac centre when bpim=0
  if pass = 0
    meas ac hcentre find bpre when bpim=0
    meas ac peak max bpmag
    let edge = peak/sqrt(2)
    meas ac lower when bpmag=edge rise=1
    meas ac upper when bpmag=edge fall=1
    let q = centre/(upper - lower)
    let bp_gain_error_pct = 100*(hcentre/drawn - 1)
    let f0_error_pct = 100*(centre/10k - 1)
    echo "code = $&code"
    echo "q = $&q"
    echo "bp_gain_error_pct = $&bp_gain_error_pct"
    echo "f0_error_pct = $&f0_error_pct"
  else
    let f0_held_error_pct = 100*(centre/10k - 1)
    echo "held code $&code"
    echo "f0_held_error_pct = $&f0_held_error_pct"
  end
  destroy all
  let pass = pass + 1
end
.endc
.end
