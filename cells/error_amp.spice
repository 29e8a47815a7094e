* ----------------------------------------------------------------------------
* error_amp.spice    five-transistor native-pair error amplifier
* ----------------------------------------------------------------------------

.subckt error_amp VRECT VREF FB PGATE NBIAS DN UP ASSIST BEN VSS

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

* Tail boost of about 9 uA while the pass device's start assist holds
* ASSIST and enables it on BEN, so that PGATE follows the hand-over, the
* release and the fade of the assist four times as fast. ASSIST
* fades to VSS after the start and the boost with it.
XM5N  TAIL  ASSIST BST  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM5P  BST   BEN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Error comparators
* ----------------------------------------------------------------------------

* A replica pair on a fixed 50 nA tail senses the error. UP rises while the
* FB side carries 1.5 times the VREF side, about 11 mV of error at FB, and
* clamps VOUT in the pass device. A trip closer to balance left UP partly
* on in regulation at ff_hot, and the clamp then closed a second loop. DN rises while the VREF side carries 1.7
* times the FB side, about 15 mV, and slews the Cc node down. Inside that
* band the main pair alone closes the loop. Both sides are compared through
* the same pfet copies, so channel-length modulation at a 5 V rail does not
* move the trip points.
XMR1  RD1   FB    RTAIL VSS   sky130_fd_pr__nfet_05v0_nvt  w=6    l=4   ad=1.74 as=1.74 pd=13.16 ps=13.16
XMR2  RD2   VREF  RTAIL VSS   sky130_fd_pr__nfet_05v0_nvt  w=6    l=4   ad=1.74 as=1.74 pd=13.16 ps=13.16
XMRT  RTAIL NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58     $ a fifth of a bias unit
XMRP1 RD1   RD1   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=4   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMRP2 RD2   RD2   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=4   ad=0.15 as=0.15 pd=1.58  ps=1.58

* About 2 nA through each side, so that a side cut off by a large error
* recovers within tens of ns rather than microseconds.
XMB1  RD1   NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42
XMB2  RD2   NTAIL VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42

* each side's current in nfet form
XMC1  RN1   RD1   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=4   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMC2  RN2   RD2   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=4   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMN1  RN1   RN1   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=6   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMN2  RN2   RN2   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=6   ad=0.15 as=0.15 pd=1.58  ps=1.58

* DN, FB low
XMDC  DN    RD2   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=4   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMDT  DN    RN1   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=6   ad=0.25 as=0.25 pd=2.28  ps=2.28

* UP, FB high
XMUC  UP    RD1   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=4   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMUT  UP    RN2   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=6   ad=0.22 as=0.22 pd=2.34  ps=2.34

.ends error_amp
