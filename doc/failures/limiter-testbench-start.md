# Precharge of the limit testbench lost at the operating point

The limit testbench first printed 1.61 V for vrect_max_v at tt, because the operating point failed on a floating power-good node and ngspice then ignored the 4.9 V precharge and started the rail from zero. Starting from the initial conditions alone (uic) left PGATE at 0 V with the rail at 4.9 V, so the pass transistor emptied C_store into C_out, the rail fell to 3.5 V and the run took 10 minutes. Once the chain had an operating point, the divider string at ss_cold settled on a false one with VOUT at 4.8 V and string nodes at -4.6 and 15.7 V, and the rail then rose to 7.2 V. The testbench now takes the chain from its operating point with the rail at 4.8 V and VOUT held at 1.2 V while that point is found, which gave plausible points at all three corners (schematic).
