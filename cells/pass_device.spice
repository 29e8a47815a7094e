* ----------------------------------------------------------------------------
* pass_device.spice    pass transistor, compensation and start-up drive
* ----------------------------------------------------------------------------

.subckt pass_device VRECT PGATE VOUT EN PG NBIAS VSS

* ----------------------------------------------------------------------------
* Pass transistor
* ----------------------------------------------------------------------------

* W/L 100, four fingers of 12.5 um
XMPA  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPB  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPC  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPD  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58

* enable pull-up
XMEN  PGATE EN    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Lead-lag compensation to VRECT
* ----------------------------------------------------------------------------

* 4 x 15 squares, 120 kOhm, zero near 44 kHz with Cc
XRC1  PGATE RC1   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6
XRC2  RC1   RC2   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6
XRC3  RC2   RC3   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6
XRC4  RC3   CC    VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6

* 30 pF, stacked pair
XCC1  CC    VRECT             sky130_fd_pr__cap_mim_m3_1   w=86.5 l=86.5
XCC2  CC    VRECT             sky130_fd_pr__cap_mim_m3_2   w=86.5 l=86.5

* ----------------------------------------------------------------------------
* Start-up control
* ----------------------------------------------------------------------------

* START = EN and not PG and not LOW, START_N its complement
XMIP  EN_N  EN    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN  EN_N  EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 NOR1  PG    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP2 NOR2  EN_N  NOR1  VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP3 START LOW   NOR2  VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON1 START PG    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 START EN_N  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON3 START LOW   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP  START_N START VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN  START_N START VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Rail hold-off
* ----------------------------------------------------------------------------

* LOW is high while the rail is below the amplifier's need, a mirror
* source-gate voltage plus about 0.4 V. Below it the amplifier tail pulls
* PGATE down with no mirror to oppose it, so XMUV holds the pass transistor
* off and LOW keeps the start-up path idle. The sense pfet runs at the
* current density of the amplifier mirror.
XMUS  SENSE SENSE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB  SENSE NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUP  LOW   SENSE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN  LOW   SENSE VSS   VSS   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP  LOW_N LOW   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN  LOW_N LOW   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUV  PGATE LOW_N VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Start-up pull-down and replicas
* ----------------------------------------------------------------------------

* Seed current, about 2 uA, set by NBIAS less a native gate-source drop over
* XRS. The bias overshoots by up to 65 mV while the rail ramps in 1 us, which
* would raise a plain mirror copy sixfold, and here raises it by about 15%.
XMB   SEEDD NBIAS SEEDR VSS   sky130_fd_pr__nfet_05v0_nvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS   SEEDR VSS   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=70
XMBS  SEEDP START SEEDD VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU  SEEDP START VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The gain is taken in nfets, because the pfet current per micron rises
* steeply below W = 20 um and a wide-to-narrow pfet ratio is not kept.
XMG1  SEEDP SEEDP VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2  SINK  SEEDP VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK1  SINK  SINK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKD  SINK  START_N VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PGATE side, 12 uA into a 1/12.5 replica, about 0.15 mA in the pass transistor
XMKA  REPA  SINK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRA  REPA  REPA  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cc side, 80 uA into a 1/1.25 replica, about 0.1 mA in the pass transistor,
* the 12 kOhm load at 1.2 V. The 80 uA charges Cc within 0.4 us, before
* power good can rise on a 5 V/us rail.
XMKB  REPB  SINK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMRB  REPB  REPB  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PGATE is held at the fast replica and the Cc node at the slow one. When PG
* rises PGATE relaxes through Rc to a Cc node that already sits near the
* full-load gate voltage, so the pass transistor never turns off on release.
* XRH (200 kOhm) lets the amplifier move PGATE by 0.2 V either way during
* start-up, so VOUT is already held near 1.2 V when PG is late.
XMTN1 PGATE START HOLD  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP1 PGATE START_N HOLD VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH   HOLD  REPA  VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=63
XMTN2 CC    START REPB  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP2 CC    START_N REPB VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CWG   PGATE VSS 20f
CWC   CC    VSS 10f
CWRA  REPA  VSS 5f
CWRB  REPB  VSS 5f
CWS   START VSS 3f
CWSN  START_N VSS 3f
CWL   LOW   VSS 3f
CWLN  LOW_N VSS 3f

.ends pass_device
