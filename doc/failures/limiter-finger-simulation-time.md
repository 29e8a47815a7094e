# Limiter in 10 um fingers more than tripled the field_on run

The first drawing of the limiter split every transistor into fingers of at most 10 um, as the other cells are drawn, so the 600 um shunt became 60 fingers. Magic extracts each finger as its own transistor, and the extracted limiter held 58 transistors against the schematic's 11. The field_on testbench at tt (rectifier, limiter, C_store, 4 us at 915 MHz) then took 191 s of CPU with only the limiter extracted against 54 s on the schematics, and the capacitor's extraction alone added 7 s. Every transistor of the limiter is now one finger (each shunt part 150 um wide), which gives 11 extracted transistors and 60 s for the same run with both cells extracted. Splitting the 250 um sense resistor in two was tried on the schematic and cost 15 s more in the same run, so it stays one body and sets the height of the cell.
