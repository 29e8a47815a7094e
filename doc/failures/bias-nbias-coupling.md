# NBIAS dip when power good rises

On a 1 us rail ramp at ss_cold the bias current fell by about a quarter when PG rose, because the drains of the NBIAS copies in the regulator jump at that edge and couple into the NBIAS line through their overlap capacitance. The dip crossed the 80% line and set the start-up time to 1.71 us against the 2 us limit (bias_start at ss_cold, schematic). A 0.8 pF MIM capacitor from NBIAS to VSS (XCN) now holds the dip well inside the line, and the same run gives 0.20 us. The kick of the start-up leg charges the extra capacitance in well under 0.1 us, so the start itself is not slowed.
