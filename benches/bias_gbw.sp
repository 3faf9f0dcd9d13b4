* bias_gbw: op-amp biased from the bias cell, unity-gain frequency and wt from the gain at 100 kHz
* Outside sign-off. VCM here is a source, so that the 160 kOhm load does not move the bias cell's VCM at AC.
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
X1 vdd 0 b1 b2 b3 vcmb bias
Vin inp cm dc 0 ac 1
XA1 vdd 0 inp inn out b1 opamp
Lfb out inn 1e6
Cfb inn 0 1
Rload out cm 160k
Cload out 0 2p
XA2 vdd 0 cm o2 o2 b2 opamp
XA3 vdd 0 cm o3 o3 b3 opamp

.control
set num_threads=1
op
ac dec 40 1 1e9
let gain = db(v(out))
meas ac unity when gain=0
meas ac gain_100k find vm(out) at=100e3
let gbw_mhz = unity/1e6
let wt_mhz = gain_100k*0.1
echo "gbw_mhz = $&gbw_mhz"
echo "wt_mhz = $&wt_mhz"
.endc
.end
