* ----------------------------------------------------------------------------
* bias.spice    beta-multiplier bias with start-up leg
* ----------------------------------------------------------------------------

.subckt bias VRECT NBIAS VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* pfet mirror, long for output resistance, about 1.05 V source-gate at 0.25 uA
XMP1  NCORE PBIAS VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMP2  PBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9  as=2.9  pd=20.58 ps=20.58

* unit nfet, 5 / 2 um
XMN1  NCORE NCORE VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* K = 4 side, four repeated units
XMN2A PBIAS NCORE DEGEN VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2B PBIAS NCORE DEGEN VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2C PBIAS NCORE DEGEN VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2D PBIAS NCORE DEGEN VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 101 squares, about 200 kOhm, sets 0.25 uA a branch
XRD   DEGEN VSS   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=70

* ----------------------------------------------------------------------------
* Output branch
* ----------------------------------------------------------------------------

* The loads hang on a third branch, not on the core. The error amplifier's
* tail filter draws up to 0.17 uA from NBIAS while it charges, and on the core
* node that draw pulled the whole loop down for microseconds. Here it only
* shifts the output diode, which recovers in about 0.3 us.
XMP3  NBIAS PBIAS VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9  as=2.9  pd=20.58 ps=20.58

* unit nfet, 5 / 2 um, the device that every tail copies
XMN3  NBIAS NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5  l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Devices on NBIAS kick it when the regulator starts (power good rising turns
* the pass device's seed follower off). 1.6 pF holds that dip near a tenth of
* the current, and the start-up overshoot on it also fills the tail filter.
XCN   NBIAS VSS               sky130_fd_pr__cap_mim_m3_1   w=28   l=28

* ----------------------------------------------------------------------------
* Start-up leg
* ----------------------------------------------------------------------------

* KICK pulls PBIAS down while NBIAS is low. XMSD watches the output, not the
* core, so the kick lasts until XCN and the loads are charged. Once the bias
* runs, XMSD holds KICK at VSS and the leg carries only the few nA of the
* native zero-bias pull-up. XCK lifts KICK at once on a fast rail edge.
XMS   PBIAS KICK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU  VRECT KICK  KICK  VSS   sky130_fd_pr__nfet_05v0_nvt  w=1    l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD  KICK  NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5    l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCK   VRECT KICK              sky130_fd_pr__cap_mim_m3_1   w=5    l=5

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWN   NBIAS VSS 10f
CWC   NCORE VSS 3f
CWP   PBIAS VSS 3f
CWD   DEGEN VSS 2f
CWK   KICK  VSS 2f

.ends bias
