* ----------------------------------------------------------------------------
* limiter.spice    shunt limiter holding VRECT below 5.0 V
* ----------------------------------------------------------------------------

.subckt limiter VRECT VSS

* sense stack, W/L = 0.7/20 runs near the zero-TC density at the knee
XD1 VRECT VRECT S1    VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
XD2 S1    S1    SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98

* 1.4 MOhm sense resistor, 0.55 uA at the knee
XR  SENSE VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=250

* shunt, 600/1 in four parts, 1 mA below 4.9 V at ss_cold
* L = 1 um keeps drain-induced leakage at 3.7 V and ff_hot under 10 uA.
XSH1 VRECT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XSH2 VRECT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XSH3 VRECT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
XSH4 VRECT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWS1    S1    VSS 2f
CWSENSE SENSE VSS 5f

.ends limiter
