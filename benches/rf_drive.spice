* ----------------------------------------------------------------------------
* rf_drive.spice    differential RF source and matching inductor
* ----------------------------------------------------------------------------

* Two antiphase sources of amplitude amp behind 25 Ohm each give amp^2 / 100 Ohm
* available, 4.9 mW (+6.9 dBm) at the default 0.7 V.
* The matching inductor is split as L/2 a leg, each half with the series
* resistance of Q = 20 at 915 MHz. L was fixed once at tt with 10 kOhm on
* the rail and serves every RF testbench and corner.

* The default amplitude carries a trailing 1 on purpose. ngspice's parameter
* substitution turns 0.7 into the double one bit below it, which moved rect's
* efficiency in its fifth digit, while 0.7000000000000001 lands on 0.7
* exactly, as the former literal sources did.

.subckt rf_drive RFP RFN delay=0 amp=0.7000000000000001
Vp   sp  0   sin(0 {amp}  915e6 {delay})
Vn   sn  0   sin(0 {-amp} 915e6 {delay})
Xm   sp  sn  RFP RFN rf_match
.ends rf_drive

* The same drive keyed by ENV (0 to 1 V), for a reader's carrier that stops
* and returns while the chain runs.
.subckt rf_drive_keyed RFP RFN ENV amp=0.7000000000000001
Bp   sp  0   V = {amp} * v(ENV) * sin(2 * 3.14159265358979 * 915e6 * time)
Bn   sn  0   V = {-amp} * v(ENV) * sin(2 * 3.14159265358979 * 915e6 * time)
Xm   sp  sn  RFP RFN rf_match
.ends rf_drive_keyed

* ----------------------------------------------------------------------------
* Source resistance and matching inductor
* ----------------------------------------------------------------------------

.subckt rf_match SP SN RFP RFN
.param lmatch = 48n
.param rloss  = {2*3.14159265*915e6*lmatch/2/20}
Rp   SP  ap  25
Rn   SN  an  25
Lp   ap  bp  {lmatch/2}
Ln   an  bn  {lmatch/2}
Rlp  bp  RFP {rloss}
Rln  bn  RFN {rloss}
.ends rf_match
