# A bleed resistor on the rectifier mid node stalled other testbenches

With no field, the rectifier's stage node MID floats between VSS and VRECT, and its p-well junction stalls forced-rail transients of the whole chain (bias_start at a 1 us ramp, tt). A 10 MOhm res_xhigh_po from MID to VSS gave MID a level and let bias_start finish in 4 s, but the trim testbench with the same rectifier then made no progress through 10 us of its first operating point in 120 s of CPU (schematic, tt). The bleed was taken out again. Every testbench that forces the rail now instantiates the chain without the rectifier, and only the RF testbenches (rect, limit, chain, gap) carry it. The iq testbench later brought the rectifier back with its inputs on the rf_drive network at rest (Rectifier left out of the quiescent current).
