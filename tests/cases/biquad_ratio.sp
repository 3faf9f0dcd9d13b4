* biquad_ratio: R1 and R2 of the biquad alone, 10 mV across each chain at VCM
.param vcm={vdd/2}
Vp0 p0 0 {vcm}
Vin in p0 0.01
Vbp bp p0 0.01
* ratio: R1 from IN to p0 and R2 from BP to p0, bodies on VSS
X1 in bp p0 0 ratio

.control
set num_threads=1
op
let r1_ohm = 0.01/(-i(vin))
let r2_ohm = 0.01/(-i(vbp))
let ratio = r2_ohm/r1_ohm
print r1_ohm r2_ohm ratio
.endc
.end
