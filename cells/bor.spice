* ----------------------------------------------------------------------------
* bor.spice    brown-out and power-good comparators with reset
* ----------------------------------------------------------------------------

.subckt bor VRECT VOUT VREF FB_PG NBIAS EN PG RESET_N VSS

* ----------------------------------------------------------------------------
* Rail divider
* ----------------------------------------------------------------------------

* 71 equal units of about 58 kOhm. The tap sits 20 units above VSS, and XMHYS
* shorts the bottom 2 units while the rail is low, so the rail must reach
* 0.6 V x 69 / 18 = 2.30 V to release and fall to 0.6 V x 71 / 20 = 2.13 V to
* assert. Equal units keep both thresholds a pure ratio. Each stretch is one
* device as long as its units in series, heads included, because every
* res_xhigh_po body is a behavioural element that costs simulation time.
XRTOP VRECT TAP   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1019.96    $ 51 units in series, VRECT to the tap
XRMID TAP   SEG   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=359.99    $ 18 units in series, the tap to the hysteresis segment
XRSEG SEG   VSS   VSS sky130_fd_pr__res_xhigh_po w=0.69 l=40.00    $ 2 units in series, shorted while the rail is low

* about 2 kOhm on at 2.0 V, 2% of the segment it shorts
XMHYS SEG   RAILB VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Brown-out comparator
* ----------------------------------------------------------------------------

* OK_RAIL is high while TAP is above VREF
XMBT  BCS   NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2   ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBA  BDA   TAP   BCS   VSS   sky130_fd_pr__nfet_05v0_nvt  w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMBB  BOUT  VREF  BCS   VSS   sky130_fd_pr__nfet_05v0_nvt  w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMBPA BDA   BDA   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMBPB BOUT  BDA   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58

* restore to full swing, long nfet because BOUT only falls to about 0.4 V
XMBI1N RAILB BOUT VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMBI1P RAILB BOUT VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1   ad=0.24 as=0.24 pd=2.26  ps=2.26
XMBI2N RAILOK RAILB VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMBI2P RAILOK RAILB VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Power-good comparator
* ----------------------------------------------------------------------------

* The FB_PG side is 10 um wide against 10.5 um for VREF, so power good rises
* near VOUT = 1.10 V. While PG is high XMPSW adds 15 um to the FB_PG side and
* moves the falling trip about 35 mV lower at the tap, near VOUT = 1.03 V.
XMPT  PCS   NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2   ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPA  PDA   FB_PG PCS   VSS   sky130_fd_pr__nfet_05v0_nvt  w=10   l=4   ad=2.9  as=2.9  pd=20.58 ps=20.58
XMPX  PDA   FB_PG PSW   VSS   sky130_fd_pr__nfet_05v0_nvt  w=15   l=4   ad=4.35 as=4.35 pd=30.58 ps=30.58
XMPSW PSW   PG    PCS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
* While PG is low the tail gets about eight more bias units, so that POUT
* slews in tens of ns and the regulator's start-up drive ends close to the
* trip. Once PG is high the tail is back to one unit, so the falling trip
* and the quiescent current are unchanged.
XMPBS PCS   PGB   PBT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMPBT PBT   NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=40   l=2   ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPB  POUT  VREF  PCS   VSS   sky130_fd_pr__nfet_05v0_nvt  w=10.5 l=4   ad=3.05 as=3.05 pd=21.58 ps=21.58
XMPPA PDA   PDA   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMPPB POUT  PDA   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58

XMPI1N PGB  POUT  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMPI1P PGB  POUT  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1   ad=0.24 as=0.24 pd=2.26  ps=2.26
* PG is held low without bias, where the open tail would leave POUT high.
* It is also held low while EN is low, so that every rise of EN runs the
* start phase from the replicas and the whole release delay, even when VOUT
* has only drifted a little below the window.
XMEIN ENB   EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMEIP ENB   EN    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMPN1 PG    PGB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMPN2 PG    NOBIASR VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMPN3 PG    ENB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMPP1 PGM   PGB   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=1   ad=0.37 as=0.37 pd=3.10  ps=3.10
XMPP2 PGN   NOBIASR PGM VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=1   ad=0.37 as=0.37 pd=3.10  ps=3.10
XMPP3 PG    ENB   PGN   VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=1   ad=0.37 as=0.37 pd=3.10  ps=3.10

* ----------------------------------------------------------------------------
* Bias detector
* ----------------------------------------------------------------------------

* NOBIAS is held low by a unit copy while NBIAS is present. Without bias the
* native zero-bias device (a few nA) and XCDET pull it up, whatever the
* comparators say.
XMDU  VRECT NOBIAS NOBIAS VSS sky130_fd_pr__nfet_05v0_nvt  w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMDD  NOBIAS NBIAS VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2   ad=1.45 as=1.45 pd=10.58 ps=10.58
XCDET VRECT NOBIAS            sky130_fd_pr__cap_mim_m3_1   w=5    l=5
XMDIN BIASOK NOBIAS VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMDIP BIASOK NOBIAS VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMDRN NOBIASR BIASOK VSS VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMDRP NOBIASR BIASOK VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* Release delay
* ----------------------------------------------------------------------------

* RESET_N must wait until the rail has stopped climbing after power good,
* because a climbing rail lifts FB through the selector's junctions and the
* drawn divider's wiring, and VOUT sags. RTIM is held at the rail while PG, EN, RAILOK or BIASOK is
* low, then discharged through XRRT, and the inverter trips near an nfet
* threshold. Every reset cause thus restarts the whole delay, so a brown-out
* that power good rides through still gets it. The delay of
* RC ln(VRECT / Vtn), about 1.2 us at ff_hot and 1.8 us at ss_cold, does not
* follow the rail after the last cause ends, and the higher resistor at
* ss_cold is partly offset by its higher threshold. Each cause also opens the
* discharge stack, so nothing flows through XRRT while RTIM is held, and
* nothing flows once RTIM is at VSS.
XMRP1 RTIM  PG     VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMRP2 RTIM  EN     VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMRP3 RTIM  RAILOK VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMRP4 RTIM  BIASOK VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMRN1 RTIM  PG     RD1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMRN2 RD1   EN     RD2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMRN3 RD2   RAILOK RD3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMRN4 RD3   BIASOK RD4   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XRRT  RD4   VSS    VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=1700    $ 4.9 MOhm
XCRT  RTIM  VSS               sky130_fd_pr__cap_mim_m3_1   w=9   l=9       $ 0.16 pF
XMRIP PGD   RTIM  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42
XMRIN PGD   RTIM  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Reset output
* ----------------------------------------------------------------------------

* NOTOK is high unless rail, delayed power good, bias and enable all agree. EN is in
* the gate because power good falls only near 1.03 V, well below the window.
XMGN1 NOTOK RAILOK G1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMGN2 G1    PGD    G2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMGN3 G2    BIASOK G3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMGN4 G3    EN     VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMGP1 NOTOK RAILOK VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP2 NOTOK PGD    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP3 NOTOK BIASOK VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGP4 NOTOK EN     VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter on VOUT. The pull-up sees only 1.10 to 1.2 V against a
* threshold near 1.15 V at ss_cold, so it is wide enough for a 0.3 us edge into
* 50 fF when power good releases at the bottom of that range.
XMON  RESET_N NOTOK VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMOP  RESET_N NOTOK VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=40   l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWTAP TAP    VSS 5f
CWBO  BOUT   VSS 3f
CWPO  POUT   VSS 3f
CWRB  RAILB  VSS 3f
CWPG  PG     VSS 10f
CWNO  NOTOK  VSS 3f
CWRT  RTIM   VSS 3f
CWRN  RESET_N VSS 5f

.ends bor
