* ----------------------------------------------------------------------------
* rf_drive.spice    +7 dBm differential source and matching inductor
* ----------------------------------------------------------------------------

* Two antiphase 0.7 V sources behind 25 Ohm each give 4.9 mW available.
* The matching inductor is split as L/2 a leg, each half with the series
* resistance of Q = 20 at 915 MHz. L was fixed once at tt with 10 kOhm on
* the rail and serves every RF testbench and corner.

.subckt rf_drive RFP RFN delay=0
.param lmatch = 48n
.param rloss  = {2*3.14159265*915e6*lmatch/2/20}

Vp   sp  0   sin(0  0.7 915e6 {delay})
Vn   sn  0   sin(0 -0.7 915e6 {delay})
Rp   sp  ap  25
Rn   sn  an  25
Lp   ap  bp  {lmatch/2}
Ln   an  bn  {lmatch/2}
Rlp  bp  RFP {rloss}
Rln  bn  RFN {rloss}
.ends rf_drive
