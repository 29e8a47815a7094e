* ----------------------------------------------------------------------------
* ldo.spice    regulator: error amplifier, pass device, divider
* ----------------------------------------------------------------------------

.subckt ldo VRECT VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 EN PG NBIAS FB_PG VSS
Xamp  VRECT VREF FB PGATE NBIAS DN UP ASSIST BEN ACT_N VSS       error_amp
Xpass VRECT PGATE VOUT EN PG NBIAS DN UP ASSIST BEN ACT_N VSS    pass_device
Xdiv  VOUT FB FB_PG TRIM3 TRIM2 TRIM1 TRIM0 VRECT VSS      divider
.ends ldo
