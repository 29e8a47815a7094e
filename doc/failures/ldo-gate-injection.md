# Loop gain injected at the amplifier gate reads high above 1 MHz

With the injection source in series with the amplifier gate, the measured loop gain was still above 0 dB at 1 GHz once the input pair was widened (schematic, loop testbench at ff_hot, 2.0 V, 1 uA). The gate capacitance of the pair is comparable with the capacitance of the divider tap, so the assumption that the load side is a far higher impedance than the source side fails near the crossover. The injection now sits between VOUT, held low by C_out, and the top of the 800 kOhm divider.
