* cmim_ac: capacitance of one 20 um x 20 um cap_cmim from its current at 1 MHz
Vtop top 0 dc 0 ac 1
XC1 top 0 cap_cmim w=20e-6 l=20e-6 m=1

.control
set num_threads=1
ac lin 1 1meg 1meg
* the kit's 55 mOhm in series moves the imaginary part by far less than 1 ppm
let farad = imag(-i(vtop))/(2*pi*1e6)
print farad
.endc
.end
