* ----------------------------------------------------------------------------
* error_amp.spice    five-transistor native-pair error amplifier
* ----------------------------------------------------------------------------

.subckt error_amp VRECT VREF FB PGATE NBIAS VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* input pair, native so that the tail sits near 0.3 V and PGATE can fall to 0.55 V,
* each drawn as two units of 3 um (junctions as drawn)
XM1   DIODE FB    TAIL  VSS   sky130_fd_pr__nfet_05v0_nvt  w=6 l=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM2   PGATE VREF  TAIL  VSS   sky130_fd_pr__nfet_05v0_nvt  w=6 l=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* mirror load, FB on the diode side so that PGATE rises with VOUT
XM3   DIODE DIODE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=13.16 ps=13.16
XM4   PGATE DIODE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=13.16 ps=13.16

* tail, twelve copies of the bias unit nfet, 3.0 uA, drawn as one device of
* twelve fingers that share their drains and inner sources
* The tail gates take NBIAS through 1 MOhm, so they lag the bias by about
* 0.45 us. NBIAS overshoots by up to 130 mV on a 1 us rail ramp, and a direct
* copy would then sink 22 uA from PGATE while FB is still low.
XRF   NBIAS NTAIL VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=345    $ 500 squares
XM5A  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5B  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5C  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5D  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5E  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5F  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5G  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5H  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5J  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5K  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5L  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17
XM5M  TAIL  NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.725 as=0.846 pd=5.29 ps=6.17

.ends error_amp
