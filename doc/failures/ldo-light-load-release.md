# RESET_N rises during the start-up overshoot at light load

At 1 uA the regulator overshoots after the tracking phase, and RESET_N rises while VOUT is still above the window (schematic, `signoff sim tests/cases/sequences.toml ldo_sequence --schematic --at iload=1u`). At tt and 3.3 V on a 1 us ramp VOUT peaks at 1.2602 V and is 1.2524 V at release, and at ff_hot and 5.0 V it peaks at 1.2778 V and is 1.2679 V at release, back in the window only at 11.6 us. A load falling from 100 to 1 uA just after power good gives 1.2368 V at release at ff_hot.

When power good rises, the pass transistor still carries the replica current of about 0.18 mA, while the load and the divider take 2.5 uA. Tracking ends about 0.9 us later, and by then the follower (0.4 V/us on Cc) has moved the Cc node only part of the 0.5 V that PGATE needs at light load. The amplifier moves the rest through Rc at about 0.1 V/us, and the surplus charge on the 200 pF output drains at only 11 to 14 mV/us. The release delay is a fixed time after power good and does not look at VOUT.

The suggested fix is an over-voltage comparator on a divider tap (trip near 1.218 V) in the reset gate, so that RESET_N rises only inside the window, together with a faster follower (about 48 uA tail) or a sink of about 100 uA on VOUT while TRACK is high. It is not applied yet.
