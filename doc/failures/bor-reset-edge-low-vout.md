# Slow RESET_N edge when power good releases

With a 20 um output pfet, RESET_N rose in 17 ns (10 to 90%, 50 fF) at ss_cold when the rail comparator released with VOUT at 1.2 V, but in 414 ns when power good released, because VOUT is then only about 1.10 V and the pfet sits below its threshold (scratch testbench with VOUT forced, VRECT 2.5 V, schematic). Doubling the pfet to 40 um gives 231 ns in the second case and 9.5 ns in the first, inside the 0.3 us edge. The thresholds of the bor testbench did not move (2.302 V and 2.123 V at tt, schematic).
