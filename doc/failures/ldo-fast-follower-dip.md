# The faster tracking follower released reset in a dip at ff_hot

The tracking follower was made four times stronger (48 uA tail, pair of 32 um, mirror of 16 um) to settle the light-load start faster. In the whole sign-off run on the extracted core the chain at ff_hot then rose to 1.254 V at 1.4 us, fell to 1.087 V at 1.85 us while the pass transistor was off at 100 uA, and RESET_N rose in that dip with VOUT at 1.086 V, so chain_release_window failed (`signoff run signoff/oletagsupply.toml`, chain at ff_hot). VOUT then rose to 1.228 V at 3 us before it settled at 1.207 V. The stronger follower drove the Cc node with PGATE towards the rail on the first overshoot, faster than the amplifier could bring it back at 100 uA.

The follower is back at its first size (12 uA tail, pair of 8 um, mirror of 4 um). That does not remove the fault: in the next whole sign-off run the chain at ff_hot still rose to 1.238 V, dipped to 1.129 V and released RESET_N with VOUT at 1.1277 V, so chain_release_window stands in the list of open rows. The light-load release, which the stronger follower met only on the schematic, is listed as not met (design failure note on the light-load release).
