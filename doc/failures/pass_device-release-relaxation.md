# Pass transistor turns off when power good releases the pull-down

With a plain pull-down on PGATE, Cc charges only through Rc, so when power good rises under 1 us after the start the Cc node is still near the rail and PGATE relaxes back to it within about 60 ns, the pass transistor turns off and RESET_N chatters. During start-up the Cc node is now held at a second replica biased at about 100 uA (the 12 kOhm load) and PGATE at a faster one, so at release PGATE relaxes to a gate voltage that still carries the load. Leaving the Cc node at a level that carried much more than the load gave a slow tail instead, because Cc can move only at the amplifier current through Rc, and VOUT settled within 1.5% only 2.8 us after the end of the 1 us ramp at ff_hot (schematic, regulator leaves with a 12 kOhm load). The chain case (field on from empty, ss_cold, 12 kOhm) was not run here, because the chain testbench is not one of this block's testbenches.

The replica level on the Cc node was later found to be the source of the start-up overshoot and of the slow tail, because it matches the load only at one rail and corner. The Cc node is now pre-charged by the replica and then driven to PGATE by a follower while power good is high and the tracking phase lasts, as described under VOUT overshoots when power good ends the start-up drive.
