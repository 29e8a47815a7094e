* ----------------------------------------------------------------------------
* tag_supply.spice    supply front end, field to trimmed rail and reset
* ----------------------------------------------------------------------------

.subckt tag_supply RFP RFN VRECT VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 EN RESET_N VSS

* rail
Xrect   RFP RFN VRECT VSS                                         rectifier
Xlimit  VRECT VSS                                                 limiter
Xstore  VRECT VSS                                                 mim_200p

* regulator and reset
Xbias   VRECT NBIAS VSS                                           bias
Xldo    VRECT VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 EN PG NBIAS FB_PG VSS ldo
Xout    VOUT VSS                                                  mim_200p
Xbor    VRECT VOUT VREF FB_PG NBIAS EN PG RESET_N VSS             bor

.ends tag_supply
