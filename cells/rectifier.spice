* ----------------------------------------------------------------------------
* rectifier.spice    two-stage threshold-compensated cross-coupled rectifier
* ----------------------------------------------------------------------------

.subckt rectifier RFP RFN VRECT VSS

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* tuning capacitor, sets the shunt C of the L-match with the stage inputs
XCIN  RFP RFN sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Stage 1 (floor VSS, top MID)
* ----------------------------------------------------------------------------

* pump capacitors, 1.5 pF
XCP1A RFP A1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCP1B RFN B1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* bridge, nfets in an isolated p-well tied to the floor
XMN1A A1  B1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN1B B1  A1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMP1A A1  GA1 MID MID sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1B B1  GB1 MID MID sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* threshold compensation
* The auxiliary pfet returns each main gate to the stage top once a cycle, so
* C_aux holds the gate a DC step below the top while the opposite input swings
* it. C_aux is kept near the main gate capacitance on purpose: a larger one
* swings the gate harder and lets the main pfet conduct backwards before the
* input has crossed the top.
XCX1A B1  GA1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCX1B A1  GB1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMX1A GA1 A1  MID MID sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX1B GB1 B1  MID MID sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well to deep n-well junction, deep n-well on VRECT
XDW1  VSS VRECT sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50

* ----------------------------------------------------------------------------
* Stage 2 (floor MID, top VRECT)
* ----------------------------------------------------------------------------

* pump capacitors, 1.5 pF
XCP2A RFP A2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCP2B RFN B2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* bridge, nfets in an isolated p-well tied to the floor
XMN2A A2  B2  MID   MID   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN2B B2  A2  MID   MID   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMP2A A2  GA2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2B B2  GB2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* threshold compensation
XCX2A B2  GA2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCX2B A2  GB2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMX2A GA2 A2  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX2B GB2 B2  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well to deep n-well junction
XDW2  MID VRECT sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50

* deep n-well to substrate
XDS   VSS VRECT sky130_fd_pr__model__parasitic__diode_ps2dn area=450 perim=90

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWRFP RFP VSS 5f
CWRFN RFN VSS 5f
CWA1  A1  VSS 4f
CWB1  B1  VSS 4f
CWA2  A2  VSS 4f
CWB2  B2  VSS 4f
CWGA1 GA1 VSS 2f
CWGB1 GB1 VSS 2f
CWGA2 GA2 VSS 2f
CWGB2 GB2 VSS 2f
CWMID MID VSS 5f

.ends rectifier
