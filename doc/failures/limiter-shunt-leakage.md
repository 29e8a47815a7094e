# Short shunt leaked at fast and hot

A shunt of 300/0.5 um drew 38 uA at 3.7 V at ff_hot against the 10 uA allowed, while its 1 mA point at ss_cold (4.65 V) was well inside the window (schematic, DC sweep of the limiter alone). The short channel lowers the threshold at high drain voltage and high temperature. A shunt of 600/1 um with the same sense stack and resistor draws 6.6 uA at 3.7 V at ff_hot and holds 1 mA at 4.80 V at ss_cold.
