# Transient from a zero rail stalls in the rectifier

A transient of tag_supply with the rail rising from zero and RFP and RFN on 25 Ohm stopped advancing at 60 ns and took over 6 minutes for 13 us (schematic, ldo_start testbench at tt), while the same run without the rectifier took 7 s. The isolated wells of the rectifier stall the solver at a rail of a few tens of millivolts. The regulator testbenches therefore instantiate every block of tag_supply except the rectifier. The iq testbench later brought the rectifier back with its inputs on the rf_drive network at rest (Rectifier left out of the quiescent current).
