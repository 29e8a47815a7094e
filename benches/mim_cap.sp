mim_cap testbench: capacitance of the 200 pF capacitor at 1 MHz
* ----------------------------------------------------------------------------
* mim_cap.sp    capacitance from an AC run
* ----------------------------------------------------------------------------

VSRC   src    0      DC {vdd} AC 1
RSRC   src    top    1k
Xcap   top    0      mim_200p

.ac lin 1 1meg 1meg

.control
run
let admittance     = (v(src) - v(top)) / 1k / v(top)
let capacitance_pf = imag(admittance) / (2 * pi * 1e6) * 1e12
print capacitance_pf
.endc

.end
