# The chain stalled when the carrier stopped

The carrier testbench starts the chain in regulation at 10 uA from a precharged rail, keys the RF source off in 20 ns and back on 12.5 us later. At tt, with the extracted core and the schematic rectifier of that time, the run did not finish within 30 minutes. A copy of the deck with the cut at 0.3 us reached 0.3006 us in 115 s and then needed 7 minutes for the next 5 ns, once the envelope had reached zero. In that stretch the time step was about 25 fs, the matching inductor rang down with RFP and RFN swinging by about 0.2 V, and the rectifier's MID, pump and gate nodes rang by about 20 mV with thousands of reversals of direction.

Copies of the deck with the cut at 50 ns, each limited to 150 s of CPU time, isolated the cause:

| Variant | Result |
|---|---|
| whole chain, schematic rectifier with its well diodes | stalled |
| the same without the limiter | stalled |
| the same without bias, regulator and bor (VOUT on 1 MOhm) | stalled |
| the same without the rectifier | finished in 6.6 s |
| present rectifier schematic, which holds no well diodes | finished in 13.7 s |
| present rectifier schematic with the three well diodes added back | stalled |
| present rectifier schematic with only XDW2 (MID p-well to deep n-well) added back | stalled |

The PDK's pw2dn diode model on MID stalls the solver once the carrier has gone. The drawn rectifier has no such element, because Magic extracts no deep n-well junction, and the schematic that LVS matches holds none. The junctions stay reverse biased in operation.
