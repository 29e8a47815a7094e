# bor runs voided by poly resistor solutions in the regulator

Two mismatch samples of the bor testbench at ss_cold printed no valid figures although the comparator cell behaved normally. In one, ngspice stopped with "out of range for ^" in the body of the pass device's compensation resistor, and in the other the transient left the physical solution near VRECT = 1.9 V, with FB_PG rising to megavolts and VOUT settling at -2.5 V, so RESET_N never rose (schematic, both at ss_cold). Both come from the behavioural body of res_xhigh_po in the regulator cells, which admits such solutions. The brown-out figures of the other samples are unaffected, and the cure belongs to the regulator cells.
