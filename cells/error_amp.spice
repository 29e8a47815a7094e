* ----------------------------------------------------------------------------
* error_amp.spice    five-transistor native-pair error amplifier
* ----------------------------------------------------------------------------

.subckt error_amp VRECT VREF FB PGATE NBIAS DN UP ASSIST BEN ACT_N VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* input pair, native so that the tail sits near 0.3 V and PGATE can fall to 0.55 V,
* two units of 3 um each, as drawn
XM1A  DIODE FB    TAIL  VSS   sky130_fd_pr__nfet_05v0_nvt  w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1B  DIODE FB    TAIL  VSS   sky130_fd_pr__nfet_05v0_nvt  w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2A  PGATE VREF  TAIL  VSS   sky130_fd_pr__nfet_05v0_nvt  w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2B  PGATE VREF  TAIL  VSS   sky130_fd_pr__nfet_05v0_nvt  w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror load, FB on the diode side so that PGATE rises with VOUT, two units
* of 3 um each, as drawn
XM3A  DIODE DIODE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3B  DIODE DIODE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4A  PGATE DIODE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4B  PGATE DIODE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Keepers of 50 nA on both sides of the mirror, a fifth of a bias unit each.
* While FB is far below VREF the diode side would otherwise rise close to the
* rail, and at power good the mirror then comes back late, while the
* amplifier pulls PGATE down and VOUT overshoots. Equal keepers on both sides
* leave the balance of the pair as it was.
XMKD  DIODE NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP  PGATE NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
XM5P  BST   BENF  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BEN reaches the boost switch and the UP share's through 330 kOhm and 1 pF,
* so that the boost starts and ends over about 0.3 us. Cut at once, it
* kicked PGATE up by 80 mV while the mirror diode followed the smaller tail,
* and VOUT dipped 22 mV at a 2.0 V rail.
XRB   BEN   BENF  VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=115
XCB   BENF  VSS               sky130_fd_pr__cap_mim_m3_1   w=22   l=22

* ----------------------------------------------------------------------------
* Error comparators
* ----------------------------------------------------------------------------

* Each comparator weighs a copy of the FB side's current, taken from the
* mirror diode and scaled down about 25 times, against a share of a tail
* unit. The trips then sit at a fixed split of the main pair's own tail, so
* the pair's input offset drops out and only the mismatch of the copies and
* shares is left. DN rises 20 to 23 mV of FB below the regulation point and
* UP 18 to 28 mV above it, at 0.05 to 0.1 uA a branch. The copies are narrow
* because their gates load DIODE: three times their area slowed the mirror at
* power good and let VOUT run 0.13 V past its target. Their lengths set the
* trip points.

* DN side, copy against a fifth of a tail unit
XMCD0  CMPD  DIODE  CD1   VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.5  l=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCD1  CD1   DIODE  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.5  l=5.5  ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRD0  CMPD  NBIAS  RD1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRD1  RD1   NBIAS  RD2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRD2  RD2   NBIAS  RD3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRD3  RD3   NBIAS  RD4   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRD4  RD4   NBIAS  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58

* UP side, copy against a third of a tail unit, drawn as six units of twice
* the width for matching
XMCU0  UP    DIODE  CU1   VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.5  l=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCU1  CU1   DIODE  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.5  l=3.5  ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRU0  UP    NBIAS  RU1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRU1  RU1   NBIAS  RU2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRU2  RU2   NBIAS  RU3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRU3  RU3   NBIAS  RU4   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRU4  RU4   NBIAS  RU5   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRU5  RU5   NBIAS  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=2    ad=2.9 as=2.9 pd=20.58 ps=20.58

* The boost raises the tail about fourfold, so while it is on the UP share
* takes the same part of it. A single short device of 1 um width follows the
* boost device over the corners within 1%, where stacks of short units did
* not. DN needs no such share: with the boost on it trips only on a large
* undershoot.
XMBU   UP    ASSIST BUS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4.4  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBUS  BUS   BENF   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CMPD is held at the rail through start and tracking, while FB lies far
* below VREF, so that DN is low and ready when tracking ends. The copy
* alone would take microseconds to lift CMPD again.
XMDH   CMPD  ACT_N  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DN restored to full swing
XMDP   DN    CMPD   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN   DN    CMPD   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends error_amp
