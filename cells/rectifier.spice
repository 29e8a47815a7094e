* ----------------------------------------------------------------------------
* rectifier.spice    two-stage threshold-compensated cross-coupled rectifier
* ----------------------------------------------------------------------------

.subckt rectifier RFP RFN VRECT VSS

* The nfets of stage 1 sit in an isolated p-well on VSS and those of stage 2
* in one on MID, both over deep n-well on VRECT. The well junctions (pw2dn to
* each p-well, ps2dn to the substrate) are not instances here, because
* Magic's rules for the PDK extract a deep n-well diode only under the
* photodiode layer, so LVS could not match them. They stay reverse biased in
* operation, and their capacitance, well under a picofarad, is small beside
* the pump capacitors and C_store.

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* Tuning capacitor, sets the shunt C of the L-match with the stage inputs.
* It is split into two antiparallel halves, so that each input carries one
* bottom plate and both inputs see the same capacitance. The drawn inputs add
* about 34 fF each to VSS and 20 fF between them, so the halves are 9.8 um
* squares (0.40 pF together) in place of the 0.46 pF that the schematic alone
* needed.
XCINA RFN RFP sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCINB RFP RFN sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* ----------------------------------------------------------------------------
* Stage 1 (floor VSS, top MID)
* ----------------------------------------------------------------------------

* Pump capacitors, 1.5 pF, top plate on the pump node. The met3 bottom plate
* carries about 15 fF to the substrate, which on the input only adds to the
* shunt C of the match, while on the pump node it would divide the pumped
* swing and be charged and discharged every cycle.
XCP1A A1 RFP sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCP1B B1 RFN sky130_fd_pr__cap_mim_m3_1 w=27 l=27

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
* C_aux has its top plate on the gate, to keep the bottom plate's substrate
* capacitance off that node, which C_aux and the gate alone would set.
XCX1A GA1 B1  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCX1B GB1 A1  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMX1A GA1 A1  MID MID sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX1B GB1 B1  MID MID sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Stage 2 (floor MID, top VRECT)
* ----------------------------------------------------------------------------

* pump capacitors, 1.5 pF
XCP2A A2 RFP sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCP2B B2 RFN sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* bridge, nfets in an isolated p-well tied to the floor
XMN2A A2  B2  MID   MID   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMN2B B2  A2  MID   MID   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58
XMP2A A2  GA2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2B B2  GB2 VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* threshold compensation
XCX2A GA2 B2  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCX2B GB2 A2  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMX2A GA2 A2  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX2B GB2 B2  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rectifier
