* ----------------------------------------------------------------------------
* rectifier_uncompensated.spice    reference rectifier without gate compensation
* ----------------------------------------------------------------------------

* Testbench-only copy of the rectifier cell. The main pfet gates are driven
* straight from the opposite input, as in a plain cross-coupled stage, and the
* auxiliary pfets and C_aux are left out. Every other device is the same.

.subckt rectifier_uncompensated RFP RFN VRECT VSS

* input
XCIN  RFP RFN sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Stage 1 (floor VSS, top MID)
* ----------------------------------------------------------------------------

XCP1A RFP A1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCP1B RFN B1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

XMN1A A1  B1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN1B B1  A1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMP1A A1  B1  MID MID sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1B B1  A1  MID MID sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

XDW1  VSS VRECT sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50

* ----------------------------------------------------------------------------
* Stage 2 (floor MID, top VRECT)
* ----------------------------------------------------------------------------

XCP2A RFP A2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCP2B RFN B2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

XMN2A A2  B2  MID   MID   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN2B B2  A2  MID   MID   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMP2A A2  B2  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2B B2  A2  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

XDW2  MID VRECT sky130_fd_pr__model__parasitic__diode_pw2dn area=150 perim=50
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
CWMID MID VSS 5f

.ends rectifier_uncompensated
