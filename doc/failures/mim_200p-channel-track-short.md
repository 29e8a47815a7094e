# First channel track shorted the capacitor's plates

The 8 x 8 array drawn with the stacked-array method of the pass device failed LVS with TOP and BOT shorted, while a single pair passed. The method puts the via stacks of each column 2.5 um above the plates, and the row's channel puts its first met2 track 2.5 um above the highest instance. With the array alone in the cell, the highest instance is the array, so the first track ran at the height of the stacks and through the met2 landings of the other net's stack in every column it crossed. In the pass device the other devices stand 4.5 um higher than the array, so its channel starts above the stacks. The capacitor now takes both plates out on a 10 um met4 bus (TOP) and a 10 um met5 bus (BOT) above the columns and draws no channel.
