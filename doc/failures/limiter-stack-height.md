# Three-device sense stack set the knee above 5 V

A stack of three diode-connected nfet_g5v0d10v5 devices (1/10 um) with their bodies on VSS passed only 0.17 uA at 4.3 V at tt, and the shunt carried almost nothing (schematic, DC sweep of the limiter alone). The upper devices sit up to 2.5 V above their bodies, and body effect raises their threshold by several hundred millivolts. The stack was cut to two devices, and the knee was then placed by their width (0.7 um) at the longest length the model bins allow (20 um). Lengths of 26 and 32 um stopped the run with no valid model.
