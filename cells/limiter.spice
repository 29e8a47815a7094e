* ----------------------------------------------------------------------------
* limiter.spice    shunt limiter holding VRECT below 5.0 V
* ----------------------------------------------------------------------------

.subckt limiter VRECT VSS

* sense stack, W/L = 0.7/20 runs near the zero-TC density at the knee
XD1  VRECT VRECT S1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98   ps=1.98
XD2  S1    S1    SENSE VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98   ps=1.98

* 1.4 MOhm sense resistor, 0.55 uA at the knee
XR   SENSE VSS   VSS         sky130_fd_pr__res_xhigh_po   w=0.35 l=250

* ----------------------------------------------------------------------------
* Gate driver
* ----------------------------------------------------------------------------

* SENSE drives a 2/1 copy of the shunt instead of the shunt itself. The shunt
* gate alone is 1.5 pF, which the stack's half microamp charged too slowly to
* catch the rail on field-on from empty. The path below is a current gain of
* 600 overall, the same as a 600/1 shunt on SENSE, so the DC knee is unchanged,
* but GATE is now charged by ten times the copy current.
XMF  PD    SENSE VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1  ad=0.58  as=0.58  pd=4.58   ps=4.58

* pfet mirror 1:10, L = 2 um keeps the ratio with 3 V between the drains
XMPA PD    PD    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMPB GATE  PD    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=20  l=2  ad=5.8   as=5.8   pd=40.58  ps=40.58

* gate diode, 20/1 against 600/1 closes the gain at 30
XMG  GATE  GATE  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20  l=1  ad=5.8   as=5.8   pd=40.58  ps=40.58

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------

* 600/1 in four parts, 1 mA below 4.9 V at ss_cold
* L = 1 um keeps drain-induced leakage at 3.7 V and ff_hot under 10 uA.
XSH1 VRECT GATE  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1  ad=43.5  as=43.5  pd=300.58 ps=300.58
XSH2 VRECT GATE  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1  ad=43.5  as=43.5  pd=300.58 ps=300.58
XSH3 VRECT GATE  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1  ad=43.5  as=43.5  pd=300.58 ps=300.58
XSH4 VRECT GATE  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1  ad=43.5  as=43.5  pd=300.58 ps=300.58

.ends limiter
