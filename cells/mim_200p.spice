* ----------------------------------------------------------------------------
* mim_200p.spice    200 pF stacked MIM capacitor
* ----------------------------------------------------------------------------

.subckt mim_200p TOP BOT

* 8 x 8 stacked pairs of 27.80 um squares, 1.562 pF a device at tt. The
* upper device's top plate is met5 on BOT, so BOT comes first there.
XC1_0  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_0  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_1  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_1  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_2  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_2  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_3  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_3  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_4  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_4  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_5  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_5  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_6  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_6  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_7  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_7  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_8  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_8  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_9  TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_9  BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_10 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_11 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_12 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_12 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_13 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_13 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_14 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_14 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_15 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_15 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_16 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_16 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_17 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_17 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_18 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_18 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_19 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_19 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_20 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_20 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_21 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_21 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_22 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_22 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_23 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_23 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_24 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_24 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_25 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_25 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_26 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_26 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_27 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_27 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_28 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_28 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_29 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_29 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_30 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_30 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_31 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_31 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_32 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_32 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_33 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_33 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_34 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_34 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_35 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_35 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_36 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_36 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_37 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_37 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_38 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_38 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_39 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_39 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_40 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_40 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_41 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_41 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_42 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_42 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_43 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_43 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_44 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_44 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_45 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_45 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_46 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_46 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_47 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_47 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_48 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_48 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_49 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_49 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_50 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_50 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_51 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_51 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_52 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_52 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_53 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_53 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_54 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_54 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_55 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_55 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_56 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_56 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_57 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_57 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_58 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_58 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_59 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_59 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_60 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_60 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_61 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_61 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_62 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_62 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80
XC1_63 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80
XC2_63 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=27.80 l=27.80

.ends mim_200p
