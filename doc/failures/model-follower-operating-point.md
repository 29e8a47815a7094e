# Model follower operating point at ss_cold

The clean-clone sign-off run of the design with the large-signal path failed reset_time, because the model testbench stopped at ss_cold. Its follower deck (error amplifier and pass device with FB on VOUT) starts each point from an operating point. At ss_cold, 3.3 V and 10 uA that operating point needed more than the 100 Newton iterations that ngspice allows by default. Gmin and source stepping then failed and ngspice's transient fallback settled on VOUT at the rail with PGATE below ground, so the deck skipped its check transient and the model refused the point.

The deck now sets itl1=500. With it, `signoff sim signoff/oletagsupply.toml model --corner tt,ss_cold,ff_hot` (schematic of the RF blocks, extracted core) finds VOUT at 0.6004 V at that point and gives release_us of 3.645, 4.396 and 2.935 us at tt, ss_cold and ff_hot. The failure shows only with the kit's model check off and ngspice's HSPICE compatibility on, as signoff runs it, not with ngspice's defaults.
