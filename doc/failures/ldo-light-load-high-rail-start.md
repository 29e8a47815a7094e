# Slow start at 5.0 V and 1 uA

With the rail ramped from 0 to 5.0 V in 2 us, code 8 and 1 uA on VOUT, VOUT peaked at 1.44 V and was still near 1.10 V between 25 and 30 us, at every temperature from -20 to 70 C (schematic, tt, the trim testbench's point with every block of tag_supply except the rectifier). At release the Cc node is left near the full-load replica level, 4.1 V on a 5.0 V rail, and the amplifier's 3 uA must move the 30 pF by almost 0.8 V, so PGATE rises at about 0.1 V/us and the pass transistor stays on after VOUT has passed 1.2 V. The trim testbench with the rectifier in place reports a point at 27 C that holds 1.406 V for 50 us while power good is high. That run was not reproduced here, because the rectifier stalled the solver within the first microsecond, and its cause is not yet known.

The Cc node is now moved to the gate voltage of the actual load by a follower during a tracking phase after power good (VOUT overshoots when power good ends the start-up drive), which removes the cause. This case (1 uA, 5.0 V, code 8) was not rerun after that change.
