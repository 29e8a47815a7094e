# The carrier testbench started from a false operating point at ss_cold

The carrier testbench starts the chain from a storage capacitor precharged to 4.5 V, with node sets on VOUT, the divider taps, PGATE, the Cc node and the latches of the pass device and bor, and goes straight to gmin stepping. At ss_cold that operating point had VOUT at -0.955 V, PG low and RESET_N at -0.016 V, with FB_PG at -816 V and the divider's string and selector nodes spread over several hundred volts, so the start check printed no figure (`signoff sim signoff/oletagsupply.toml carrier --corner tt,ss_cold,ff_hot -j 3 --out /tmp/runs/carrier-corners` on commit e626459). The poly resistor bodies of the divider admit such solutions. The same point came back with the whole divider string added to the node sets.

The control block now probes the start with a 0.1 ns transient and, while VOUT is outside 1.1 to 1.3 V or PG is low, solves it again with gmin=1e-14, gmin=1e-15 and KLU in turn. The main run then starts from the same point with the setting that held. At tt and ff_hot the first attempt holds as before (VOUT at 1.2011 and 1.2019 V), and at ss_cold gmin=1e-14 gives VOUT at 1.2007 V with PG high. A run at tt with gmin=1e-14 throughout moved the three figures by 0.07 mV or less against the same deck at the default gmin (Run time of the chain testbench, section 7).

The node sets on bor are RAILOK, BIASOK and PGD at the rail, and RTIM and NOTOK at 0 V.

## With the mirror-referenced error comparators

Once the error comparators weighed a copy of the mirror current (design failure note on the DN comparator trip at the regulation point), the first attempt at ff_hot, gmin stepping without Newton's first pass, landed with VOUT at 5.61 V and the divider's nodes at up to 822 V, and the poly resistors' voltage terms printed out-of-range errors, which fail the run even though gmin=1e-14 then solved it at 1.20203 V. Node sets on the mirror diode, the comparator copies and PGATE did not move that state. The first attempt is now Newton from the node sets with gmin at 1e-12, without noopiter, and it solves all three corners at once (VOUT at 1.20118, 1.20064 and 1.20194 V at tt, ss_cold and ff_hot, probes of the deck on the netlists of `signoff sim signoff/oletagsupply.toml carrier --corner tt,ss_cold,ff_hot`, with no error printed).
