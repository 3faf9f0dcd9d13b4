* trim_switch: on-resistance and capacitance of one f0 trim transmission gate at VCM
* con_ff is both terminals, joined by the on switch, to AC ground. coff_ff is one terminal of the off switch
* with the other AC-grounded. Both come from the imaginary part of the admittance at 10 kHz.
.param vcm={vdd/2}
.param wn=1u wp=2u l=0.45u ngn=1 ngp=1
.param step=1m swing=0.3 fc=10k
.csparam step={step}
.csparam fc={fc}

.subckt tgate a b on off vdd vss
XMn a on b vss sg13_hv_nmos w={wn} l={l} ng={ngn}
XMp a off b vdd sg13_hv_pmos w={wp} l={l} ng={ngp}
.ends

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* on-resistance, 1 mV across, at VCM and VCM -+ 0.3 V
Vra ra 0 {vcm + step/2}
Vrb rb 0 {vcm - step/2}
Xr ra rb high 0 vdd 0 tgate
Vla la 0 {vcm - swing + step/2}
Vlb lb 0 {vcm - swing - step/2}
Xl la lb high 0 vdd 0 tgate
Vha ha 0 {vcm + swing + step/2}
Vhb hb 0 {vcm + swing - step/2}
Xh ha hb high 0 vdd 0 tgate

* on, one terminal driven and the other left to the switch
Vcon ca 0 dc {vcm} ac 1
Xc ca cb high 0 vdd 0 tgate

* off, the other terminal held at VCM
Vcoff oa 0 dc {vcm} ac 1
Vcoffb ob 0 {vcm}
Xo oa ob 0 high vdd 0 tgate

.control
set num_threads=1
op
let ron_ohm = step/i(vrb)
let ron_low_ohm = step/i(vlb)
let ron_high_ohm = step/i(vhb)
echo "ron_ohm = $&ron_ohm"
echo "ron_low_ohm = $&ron_low_ohm"
echo "ron_high_ohm = $&ron_high_ohm"
ac lin 1 $&fc $&fc
let con_ff = 1e15*imag(-i(vcon))/(2*pi*fc)
let coff_ff = 1e15*imag(-i(vcoff))/(2*pi*fc)
echo "con_ff = $&con_ff"
echo "coff_ff = $&coff_ff"
.endc
.end
