# The gap testbench started out of regulation

The gap testbench starts the chain on a 2.5 V rail with no field, returns the field after 1 us and judges RESET_N. It held VRECT and VOUT with initial conditions and left the rest of the chain to the operating point. With VOUT pinned at 1.2 V that point is not a state of the free circuit. At ff_hot the first Newton attempt overflowed the voltage term of the last Rc body of the pass device (`Error: out of range for ^`), so `signoff sim signoff/oletagsupply.toml gap --corner ff_hot` gave no value. Gmin stepping then found a point with PGATE at 1.39 V, where the pass transistor carries more than the 50 uA load. Once released, VOUT ran up to 1.316 V at ff_hot, 1.274 V at tt and 1.233 V at ss_cold during the gap, so the figures met before at tt and ss_cold came from a chain out of regulation. The run also stopped 1 us after the field returned, when VOUT at ss_cold was still at the bottom of the dip that the rising rail causes.

Only the storage capacitor is precharged now. Node sets lead the operating point to regulation with power good high, the first Newton attempt is skipped in favour of gmin stepping, and the deck writes no waveform unless VOUT starts between 1.1 and 1.3 V with PG high. The run goes on to 3 us. The gap, the load, the rail and the judgement of RESET_N are unchanged. The operating point now gives PGATE at 1.59 V and VOUT at 1.2008 V at ff_hot, and VOUT stays within 13 mV of it through the gap.

The table below gives the figures of the reruns `signoff sim signoff/oletagsupply.toml gap --corner tt --out build/gap_tt -j 1`, the same at ss_cold into build/gap_ss and at ff_hot into build/gap_ff2. They simulate the extracted divider, error amplifier and pass device, with the other blocks as schematics.

| Corner | held | VRECT minimum (V) | RESET_N minimum (V) | VOUT minimum after the return |
|---|---|---|---|---|
| tt | 1 | 2.205 | 1.064 | 1.064 V at 0.81 us |
| ss_cold | 1 | 2.242 | 1.063 | 1.063 V at 0.95 us |
| ff_hot | 1 | 2.160 | 1.076 | 1.076 V at 0.69 us |

RESET_N follows VOUT, because the reset inverter is supplied from VOUT. The lowest point is the VOUT dip after the field returns, when the rail rises by more than 2 V in under 1 us. VOUT is back above 1.182 V within 1.6 us of the return at every corner and ends between 1.203 and 1.211 V. Power good is designed to fall near 1.03 V, about 33 mV below the lowest dip (ss_cold).
