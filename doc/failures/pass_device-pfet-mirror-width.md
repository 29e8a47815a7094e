# Wide-to-narrow pfet mirror gives a third of its ratio

A pfet mirror of W = 1 um to W = 80 um at L = 1 um was meant to multiply the 0.5 uA seed by 80, and gave 24 (schematic, operating point at tt). In this kit the current per micron of pfet_g5v0d10v5 rises steeply below about W = 20 um, so a narrow reference against a wide output loses most of the ratio. The pfet mirror in the start-up path is now 1:1 with equal widths, and the gain is taken in nfets, whose current scales with width within about 10%.
