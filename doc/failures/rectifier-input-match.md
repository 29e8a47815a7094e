# Rectifier input too resistive for the L-match

The first rectifier had no capacitor across its input, and the most power reached the load only with a series inductor of about 130 nH, which gave 26% efficiency at tt into 10 kOhm (schematic, short runs of the rect testbench with a 10 pF store and no limiter). Behind 1.5 pF pump capacitors the conducting stages look almost resistive, so the inductor found little capacitance to resonate with, and at Q = 20 its own series resistance (37 Ohm) was comparable to the 50 Ohm source. A 0.46 pF MIM capacitor across RFP and RFN now sets the shunt capacitance of the match, which brought L down to 48 nH and the same runs to 45%.
