# The drawn rectifier detuned the input match

The first drawing kept the schematic's 0.46 pF tuning capacitor, split into two antiparallel halves of 10.55 um. The extraction adds about 34 fF from each input to VSS (the met3 bottom plates) and about 20 fF between the inputs (the crossing of the two halves), and the rectifier alone into 200 pF and 10 kOhm gave 42.63% at tt against 45.51% on the schematic (`signoff sim signoff/rectifier.toml rectifier_drive --corner tt`, extracted and with `--schematic`). The shunt capacitance of the L-match had grown, while L stays at the 48 nH of every RF testbench.

The halves were made smaller on copies of the project, each drawn and extracted again, and the same testbench gave the efficiencies below (extracted).

| Side of each half (um) | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 10.55 | 42.63 | not run | not run |
| 10.1 | 45.58 | 42.35 | 44.36 |
| 9.8 | 46.37 | 45.20 | 43.10 |
| 9.6 | 46.35 | 46.61 | 41.88 |
| 9.1 | 44.50 | not run | not run |
| 8.5 | 39.70 | not run | not run |

The 9.8 um halves (about 0.40 pF together) are drawn, because they give the highest efficiency at the worst corner. The match is sharp, so the MIM corners move the best size (smaller at ss_cold with high capacitance, larger at ff_hot with low capacitance).
