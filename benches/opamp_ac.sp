* opamp_ac: open-loop gain, unity-gain frequency and phase margin at VCM = 1.65 V
* A 1 MH inductor closes the loop at DC only, so the output settles at VCM.
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Ibias vdd ib 5u
Vin inp cm dc 0 ac 1
X1 vdd 0 inp inn out ib opamp
Lfb out inn 1e6
Cfb inn 0 1
Rload out cm 160k
Cload out 0 2p

.control
set num_threads=1
op
let output_v = v(out)
echo "output_dc_v = $&output_v"
ac dec 40 1 1e9
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac dc_gain_db find gain at=1
meas ac unity when gain=0
meas ac phase_unity find phase when gain=0
let gbw_mhz = unity/1e6
let phase_margin_deg = 180 + phase_unity
echo "gbw_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
