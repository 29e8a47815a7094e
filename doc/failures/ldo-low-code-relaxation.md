# The regulator relaxes at code 0, ff_cold and 10 uA

At code 0 the divider sets VOUT to 1.111 V, below the level near 1.2 V where power good ends the start-up drive. At the ff_cold crossing (ff, 5.0 V, -20 C, passives low) with 10 uA, VOUT is still 60 mV above its target when the tracking phase ends, with the pass transistor off and the Cc node near the rail. VOUT then falls at 50 mV/us through the load, while the amplifier's 3 uA tail moves the Cc node at only 0.1 V/us, so the pass transistor turns on too late. VOUT falls past power good's trip near 1.0 V after about 3.5 us, the start runs again, and the cycle repeats every 4 to 5 us (extracted core, codes testbench with a 10 ns step, waveforms of VOUT, PGATE, the Cc node and READY read at 0.5 us spacing). The codes testbench still reads the codes in rising order there, but code 0 averages 1.083 V instead of about 1.112 V, and the largest step between codes is 29.2 mV against 10.5 to 13.7 mV at the other corners.

Opening the native follower pair with a series switch while TRACK is low was tried, because that pair conducts at zero gate-source voltage. It made the run worse (VOUT at the rail later in the run) and was taken out. The case is kept as the own row trim_step_temp (largest step between codes at most 16 mV, at -20 and 70 C at every corner), which is not met at ff_hot and -20 C and stands in the list of open rows. A fix needs the Cc node to move fast whenever the pass transistor is off after the start, for example by re-engaging the follower then.
