# Power good stays high through a long EN low at light load

With EN low for 8 us at 1 uA, VOUT drifts down to 1.13 V at tt and 1.10 V at ff_hot, but power good stays high because it falls only near 1.03 V (schematic, `signoff sim signoff/oletagsupply.toml ldo_sequence --schematic --at iload=1u --at ten=6u --at toff=8u --at tstop=25u`). Meanwhile the Cc node drifts to the rail through Rc. When EN rises the start phase is skipped, because PG is already high, and tracking starts with PGATE and Cc at the rail. RESET_N rises 1.1 to 1.3 us after EN with VOUT at 1.1106 V at tt and 1.0976 V at ff_hot, and at tt VOUT falls further to 1.0906 V and returns to the window 9.6 us after EN.

Power good is now held low while EN is low (EN in the power-good output stage of bor), and the pass device discharges VOUT while EN is low (one nfet of W/L 1, whose current was not simulated on its own; in the enable testbench VOUT is empty before EN rises). Every rise of EN then runs the start phase from the replicas and the whole release delay. On the schematic with the faster follower the same case gives 1.2100 V at release at tt and 1.2122 V at ff_hot (`signoff sim signoff/oletagsupply.toml ldo_sequence --schematic --corner tt,ff_hot --at iload=1u --at ten=6u --at toff=8u --at tstop=25u`). On the extracted core the release carries the light-load overshoot of the start, as described in the design failure note on the light-load release, and the own row enable_light_release is not met.
