# The regulator relaxed at code 0, ff_cold and 10 uA with the stronger follower

At code 0 the divider sets VOUT to 1.111 V, below the level near 1.2 V where power good ends the start-up drive. At the ff_cold crossing (ff, 5.0 V, -20 C, passives low) with 10 uA and the stronger tracking follower (pair of 32 um native devices), VOUT was still 60 mV above its target when the tracking phase ended, with the pass transistor off and the Cc node near the rail. VOUT then fell at 50 mV/us through the load, while the amplifier's 3 uA tail moved the Cc node at only 0.1 V/us, VOUT fell past power good's trip near 1.0 V after about 3.5 us, the start ran again, and the cycle repeated every 4 to 5 us (extracted core, codes testbench with a 10 ns step, waveforms of VOUT, PGATE, the Cc node and READY read at 0.5 us spacing). The codes testbench still read the codes in rising order, but code 0 averaged 1.083 V and the largest step between codes was 29.2 mV (32.4 mV in the whole sign-off run of that design), against 10.5 to 13.7 mV elsewhere.

The native follower pair conducts at zero gate-source voltage, so with TRACK low a path from FD through both devices pulls the Cc node towards PGATE, and the 32 um pair made it four times stronger. Opening that path with a series switch made the run worse (VOUT at the rail later in the run) and was taken out. With the follower back at its first size (pair of 8 um) the same crossing reads code 0 at 1.1123 V and a largest step of 13.75 mV (`signoff sim runs/crossings.toml codes --corner ff_cold`). The case is kept as the own row trim_step_temp (largest step between codes at most 16 mV, at -20 and 70 C at every corner).
