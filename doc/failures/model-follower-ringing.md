# The model's follower rang at light load

The model takes the error amplifier's input offset from a follower, the amplifier and the pass device with FB on VOUT, run as an operating point and checked by 2 us of fine-step transient. Without a capacitor on VOUT the follower rang at 1 uA at ss_cold, between 0.50 and 0.69 V over 10 us, and the check rejected the point (2.1 mV of drift), so `signoff sim signoff/oletagsupply.toml model --corner ss_cold` gave no figure. The follower has twice the loop gain of the regulator (FB on VOUT in place of half of it), and the loop needs C_out for its dominant pole at light load as the regulator does.

The follower now carries the 200 pF output capacitor, as the regulator does. The same point then stays within 0.1 mV over 10 us, and the offsets are 0.41 mV at 3.3 V and 10 uA and 0.61 mV at 1 uA (ss_cold, extracted core).
