# Layout of the regulator core

## 1. Construction

The divider, the error amplifier and the pass device are drawn by one script, `layout/core.py`, which `make layout` runs with the EDA Python (it needs the klayout module) for the divider and the error amplifier. `make layout_pass_device` draws the pass device (Section 6). Every device comes from the PDK's own Magic generators, run in batch in a separate Magic for each size, so the devices carry the PDK's guard rings, implants and thick-oxide layers. The script then places the devices of a cell in one row and reads the metal of each terminal back from the generated cells. Every terminal is taken up by a met1 strap to a met2 track of its own net in a channel above the row, with one track for each net. Gates and the lower heads of resistors leave sideways into the gap beside their device, and each guard ring is contacted on its left side. The tops of all devices are in line, so that the straps stay short. Tracks of moving nets (taps, selector nodes, FB, PGATE) lie nearest the devices and quiet nets (supplies, trim pins, NBIAS) above them.

The cells are written to `build/layout/CELL.gds`, which is never committed. Ports are labelled on met2 in the top cell. The table below gives the drawn cells as extracted by `signoff run signoff/divider.toml` and `signoff run signoff/error_amp.toml` (capacitance only).

| Cell | Size (um) | Area (um2) | Devices in LVS | Wiring capacitance (fF) |
|---|---|---|---|---|
| divider | 351.9 x 173.0 | 60,900 | 90 | 1,296 |
| error_amp | 111.5 x 131.6 | 14,680 | 17 | 166 |

Figures 1 to 3 show the cells. They are drawn by `tools/draw_cells.py` (`make pictures`) from the built GDS with the PDK's KLayout layer colours, and the PNG files are committed with that script.

![divider](img/divider.png)

Figure 1. divider. The tap units are in the middle of the row, the long string pieces at both ends.

![error_amp](img/error_amp.png)

Figure 2. error_amp. Input pair, tail, mirror and tail filter from left to right.

## 2. Matching

### 2.1 Divider

The string is drawn as the pieces of the tap table in `oletagsupply/divider.py`, which also generates the schematic, so the netlist and the layout list the same devices. The 17 units between the lowest tap (unit 93) and FB_PG (unit 110) are separate 1.41 x 2.7 um devices in the middle of the row, in order from FB_PG down to the lowest tap. The stretch below the lowest tap (93 units) and the stretch above FB_PG (90 units) are each split into two long devices as long as their units in series. The halves of the lower stretch (47 and 46 units) are placed at equal distance on either side of the tap units, and the halves of the upper stretch (45 and 45 units) further out, also at equal distance. The string below the selected tap and the string above it therefore share the centroid of the tap units in x. Because the device tops are in line, the centroids of the long pieces in y differ by at most 2.7 um (half the difference in length).

The leaves and the first two levels of the selector tree are placed in two mirrored groups of 14 transmission gates on either side of the tap units, so that each tap and each first-level node has a short track. The last level, the feed-forward capacitor and the trim inverters are at the right end.

### 2.2 Error amplifier

Each device of the input pair (XM1 on FB, XM2 on VREF, W/L 6/2 um) is drawn as two native units of 3/2 um, placed A B B A with a shorted native dummy at each end. The mirror (XM3, XM4, 6/4 um) is drawn the same way with pfet units of 3/4 um and dummies tied to VRECT. Both pairs are therefore interdigitated and common-centroid. The twelve tail nfets are one device of twelve fingers of 5/2 um. The 1 MOhm tail filter is drawn as three straight 0.69 x 115 um pieces in series, which LVS merges into the 345 um of the schematic. Three pieces keep the cell near the height of the divider's long pieces while adding only two behavioural bodies to every simulation.

## 3. Feed-forward capacitor

The divider holds a 12 x 12 um cap_mim_m3_1 (about 0.3 pF) from VOUT to FB, with its top plate on FB. Without it the wiring of the drawn taps (15 to 30 fF each to quiet nets, about 200 kOhm into the string) delays FB against VOUT near the loop crossover at 100 uA, and the extracted core lost about 25 degrees of phase margin. The case and the three layout attempts are kept in the design failure note on the divider tap wiring. The capacitor changes the loop of the regulator, so it belongs in the design review findings as a new case.

## 4. Sign-off of the drawn cells

Each cell has its own configuration of kind analog, with the three corners of the supply chain and one own row on its own testbench. Both runs below ended in SIGNOFF PASS (zero DRC errors in the KLayout deck and in Magic's full rules, LVS match, extraction, the row at every corner). Mismatch is not simulated there.

| Cell | Row | Testbench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| divider | divider_code8_ratio | divider_ratio.ratio_code8 | 0.4975 to 0.5025 | 0.500093 | 0.500088 | 0.500108 |
| error_amp | amp_offset | amp_offset.offset_mv | -5 to 5 mV | 0.528 | 0.437 | 1.115 |

The divider_ratio testbench holds VOUT at 1.2 V at code 8 and reads FB / VOUT. The amp_offset testbench closes the amplifier around a pass pfet (W/L 50/0.5 um) with FB tied to VOUT at 10 uA and reads VOUT less VREF. The divider configuration also holds the planted layout fault: the layout script exchanges the taps of codes 8 and 11 at the leaves, and lvs on the divider fails.

## 5. Extracted core in the chain

With the `layout` keys in the supply chain's configuration, every testbench simulates the capacitance-only extraction of both cells. The testbenches below were run one at a time with `signoff sim signoff/oletagsupply.toml BENCH --corner C`, on the extracted core and, for comparison, with `--schematic` (the schematic includes the feed-forward capacitor). The chain, gap, trim, bor, enable, rect, limit and bias_start testbenches were not run on the extracted core. The ldo_startup and ldo_startup_peak rows stay missed at ff_hot, as on the schematic.

| Testbench | Corner and point | Figure | Extracted | Schematic |
|---|---|---|---|---|
| codes | tt | vout_code8_v | 1.2009 V | 1.2010 V |
| codes | tt | vout_code0_v to vout_code15_v | 1.1119 to 1.2913 V | 1.1120 to 1.2914 V |
| ldo_start | tt, 1 us ramp | settle_us, vout_peak_v | 2.24 us, 1.2940 V | 2.35 us, 1.2271 V |
| ldo_start | tt, 1 ms ramp | settle_us, vout_peak_v | 0 us, 1.2175 V | 0 us, 1.2407 V |
| ldo_start | ff_hot, 1 us ramp | settle_us, vout_peak_v | 3.11 us, 1.3523 V | 3.31 us, 1.2581 V |
| ldo_start | ff_hot, 1 ms ramp | settle_us, vout_peak_v | 0 us, 1.3687 V | 0 us, 1.4159 V |
| loop | tt, worst of four points | pm_deg | 61.4 deg (1 uA, 2.0 V) | 64.1 deg (1 uA, 2.0 V) |
| loop | ss_cold, worst of four points | pm_deg | 65.6 deg (1 uA, 2.0 V) | not run |
| loop | ff_hot, worst of four points | pm_deg | 57.3 deg (1 uA, 2.0 V) | not run |
| step | tt, 2.0 V | undershoot_mv | 96.6 mV | 87.5 mV |
| psrr | tt, 2.0 V | psrr_db | 69.4 dB | 65.8 dB |
| iq | tt, 3.3 V | iq_ua | 7.30 uA | 7.09 uA |

The extracted runs took these CPU times on this machine: codes 8.3 s, ldo_start 99 s at tt and 108 s at ff_hot (both ramps), step 7.2 s, psrr 2.7 s, iq 4.8 s, loop 5 to 14 s a corner (four points).

## 6. Pass device

The same script draws the pass device from its schematic, so that a change of that netlist needs no edit of the script unless it brings a new kind of device. Every transistor and resistor of the schematic is placed in one row, nfets first, then pfets and resistors, and transistors wider than 10 um are split into equal fingers. The 30 pF Cc is a 3 x 3 array of stacked pairs of 28.83 um squares: a cap_mim_m3_1 with VRECT on its met3 plate and CC on its top plate, and above it a mirrored cap_mim_m3_2 with CC on its met4 plate and VRECT on its met5 plate. The met3 plates are joined across the array, the met4 and met5 plates within each column, and each column has one strap of either net to the channel. The cell is 295.6 x 122.9 um (36,336 um2), and Figure 3 shows it.

![pass_device](img/pass_device.png)

Figure 3. pass_device. Transistors and resistors on the left, stacked Cc on the right.

The drawn pass device has zero DRC errors (KLayout deck and Magic's full rules). It matches its schematic in LVS only after two edits of that schematic, which were made in a scratch copy for this check:

- The stacked cap_mim_m3_2 has its top plate on VRECT and its bottom plate on CC, so XCC2 must read `XCC2 VRECT CC sky130_fd_pr__cap_mim_m3_2 w=86.5 l=86.5`. The capacitance is the same.
- The estimated wire loads (CWG, CWC, CWRA, CWRB, CWS, CWSN, CWL, CWLN) must be removed, because a drawn cell holds no ideal element.

The extraction of that run gives 2,113 fF of wiring, of which 1,356 fF is on CC (mostly to VRECT, in parallel with Cc) and 49 fF on PGATE against the 20 fF estimated. The pass device is not yet in the supply chain's configuration, has no configuration of its own, and none of its testbenches has been run on its extraction.
