# Large C_aux gave no gain over a plain cross-coupled stage

With C_aux at 0.5 pF (16 x 16 um) the compensated rectifier reached 41.0% at tt against 39.9% for the plain cross-coupled stage, and 1 pF reached 40.1% (schematic, short runs of the rect testbench with a 10 pF store, no limiter and L = 45 nH). A C_aux much larger than the main gate swings the gate by the full input, so the pfet turns on well before its drain has crossed the stage top and conducts backwards. C_aux was reduced to 76 fF, close to the gate capacitance, which gave 45.4% in the same runs and 45.3% against 38.9% with the final cell and match.
