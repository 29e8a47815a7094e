* ----------------------------------------------------------------------------
* mim_200p.spice    200 pF stacked MIM capacitor
* ----------------------------------------------------------------------------

.subckt mim_200p TOP BOT

* ten stacked pairs, 70.6 um squares give 10.0 pF a layer with the 0.15 um edge growth
XC1_0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_0 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_1 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_2 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_3 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_4 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_5 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_6 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_7 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_8 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6
XC1_9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XC2_9 TOP BOT sky130_fd_pr__cap_mim_m3_2 w=70.6 l=70.6

.ends mim_200p
