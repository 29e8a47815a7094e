# Layout of the regulator core

## 1. Construction

The divider, the error amplifier and the pass device are drawn by one script, `layout/core.py`, which `make layout` runs with the EDA Python (it needs the klayout module) for these three cells and the rectifier (Section 7). Every device comes from the PDK's own Magic generators, run in batch in a separate Magic for each size, so the devices carry the PDK's guard rings, implants and thick-oxide layers. The script then places the devices of a cell in one row and reads the metal of each terminal back from the generated cells. Every terminal is taken up by a met1 strap to a met2 track of its own net in a channel above the row, with one track for each net. Gates and the lower heads of resistors leave sideways into the gap beside their device, and each guard ring is contacted on its left side. The tops of all devices are in line, so that the straps stay short. Tracks of moving nets (taps, selector nodes, FB, PGATE) lie nearest the devices and quiet nets (supplies, trim pins, NBIAS) above them.

The cells are written to `build/layout/CELL.gds`, which is never committed. Ports are labelled on met2 in the top cell. The table below gives the drawn cells as extracted by `signoff run signoff/divider.toml`, `signoff run signoff/error_amp.toml` and `signoff run signoff/pass_device.toml` (capacitance only).

| Cell | Size (um) | Area (um2) | Devices in LVS | Wiring capacitance (fF) |
|---|---|---|---|---|
| divider | 367.8 x 173.0 | 63,651 | 91 | 1,358 |
| error_amp | 254.6 x 137.2 | 34,936 | 29 | 350 |
| pass_device | 496.0 x 139.7 | 69,305 | 91 | 3,139 |

Figures 1 to 3 show the cells. They are drawn by `tools/draw_cells.py` (`make pictures`) from the built GDS with the PDK's KLayout layer colours, and the PNG files are committed with that script.

![divider](img/divider.png)

Figure 1. divider. The tap units are in the middle of the row, the long string pieces at both ends.

![error_amp](img/error_amp.png)

Figure 2. error_amp. Input pair, tail, mirror and tail filter from left to right, then the error comparators.

## 2. Matching

### 2.1 Divider

The string is drawn as the pieces of the tap table in `oletagsupply/divider.py`, which also generates the schematic, so the netlist and the layout list the same devices. The 17 units between the lowest tap (unit 93) and FB_PG (unit 110) are separate 1.41 x 2.7 um devices in the middle of the row, in order from FB_PG down to the lowest tap. The stretch below the lowest tap (93 units) and the stretch above FB_PG (90 units) are each split into two long devices as long as their units in series. The halves of the lower stretch (47 and 46 units) are placed at equal distance on either side of the tap units, and the halves of the upper stretch (45 and 45 units) further out, also at equal distance. The string below the selected tap and the string above it therefore share the centroid of the tap units in x. Because the device tops are in line, the centroids of the long pieces in y differ by at most 2.7 um (half the difference in length).

The leaves and the first two levels of the selector tree are placed in two mirrored groups of 14 transmission gates on either side of the tap units, so that each tap and each first-level node has a short track. The last level, the feed-forward capacitor and the trim inverters are at the right end.

### 2.2 Error amplifier

Each device of the input pair (XM1 on FB, XM2 on VREF, W/L 6/2 um) is drawn as two native units of 3/2 um, placed A B B A with a shorted native dummy at each end. The mirror (XM3, XM4, 6/4 um) is drawn the same way with pfet units of 3/4 um and dummies tied to VRECT. Both pairs are therefore interdigitated and common-centroid. The twelve tail nfets are one device of twelve fingers of 5/2 um. The error comparators follow the core in the schematic's order, placed by the same code that draws the pass device, without dummies or common centroid. Their replica pair needs no precision, because its trip points sit 5 to 17 mV from balance and only decide when the large-signal path acts. The 1 MOhm tail filter is drawn as three straight 0.69 x 115 um pieces in series, which LVS merges into the 345 um of the schematic. Three pieces keep the cell near the height of the divider's long pieces while adding only two behavioural bodies to every simulation.

## 3. Feed-forward capacitor

The divider holds a 12 x 12 um cap_mim_m3_1 (about 0.3 pF) from VOUT to FB, with its top plate on FB. Without it the wiring of the drawn taps (15 to 30 fF each to quiet nets, about 200 kOhm into the string) delays FB against VOUT near the loop crossover at 100 uA, and the extracted core lost about 25 degrees of phase margin. The case and the three layout attempts are kept in the design failure note on the divider tap wiring. A second capacitor of the same size carries VOUT to FB_PG. Without it the drawn string made power good rise about 0.1 V late on a fast start (design failure note on the power-good tap). Both capacitors are placed at the right end of the row, 3.5 um apart, and are findings RD-1 and RD-2 of the design review.

## 4. Sign-off of the drawn cells

Each cell has its own configuration of kind analog, with the three corners of the supply chain and one own row on its own testbench. The four runs below ended in SIGNOFF PASS (zero DRC errors in the KLayout deck and in Magic's full rules, LVS match, extraction, the row at every corner). Mismatch is not simulated there.

| Cell | Row | Testbench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| divider | divider_code8_ratio | divider_ratio.ratio_code8 | 0.4975 to 0.5025 | 0.500093 | 0.500088 | 0.500108 |
| error_amp | amp_offset | amp_offset.offset_mv | -5 to 5 mV | 0.528 | 0.437 | 1.115 |
| pass_device | pass_dropout | pass_dropout.dropout_v | at most 0.4 V | 0.0477 | 0.0581 | 0.0421 |
| rectifier | rectifier_drive_efficiency | rectifier_drive.efficiency_pct | at least 33% | 46.37 | 45.20 | 43.10 |

The divider_ratio testbench holds VOUT at 1.2 V at code 8 and reads FB / VOUT. The amp_offset testbench closes the amplifier around a pass pfet (W/L 50/0.5 um) with FB tied to VOUT at 10 uA and reads VOUT less VREF. The pass_dropout testbench runs the pass device at 2.0 V at every corner with its gate held at 0.55 V through 10 kOhm, EN high and PG rising at 1 us, and a 100 uA sink on VOUT that collapses below about 0.3 V. It reads VRECT less VOUT 7 us later, when the tracking timer has ended the start-up phase. The gate is held above the error amplifier's floor rather than at VSS. With FB only 5 mV below VREF the amplifier already pulls PGATE to 0.37 to 0.50 V at 2.0 V (error_amp schematic, all three corners), so in dropout the pass device has at least this drive. The limit leaves half of the 0.8 V between a 2.0 V rail and a 1.2 V output, so that in regulation PGATE stays clear of the amplifier's floor. The divider configuration also holds the planted layout fault: the layout script exchanges the taps of codes 8 and 11 at the leaves, and lvs on the divider fails.

## 5. Extracted core in the chain

With the `layout` keys in the supply chain's configuration, every testbench that holds a drawn cell simulates its capacitance-only extraction. The comparison in this section was made with the divider, the error amplifier and the pass device drawn, before the rectifier was (Section 7 and the rectifier document, section 7). The README gives every row from the whole sign-off run on the extracted core. The table below compares some of those figures at tt with a run of the same testbenches on the schematics (`signoff sim signoff/oletagsupply.toml codes ldo_start loop step psrr iq --corner tt --schematic`).

| Testbench | Point and figure | Extracted (whole run) | Schematic |
|---|---|---|---|
| codes | code 8: vout_code8_v | 1.2010 V | 1.2010 V |
| ldo_start | 1 us ramp to 3.3 V: settle_us, vout_peak_v | 1.21 us, 1.2436 V | 1.17 us, 1.2028 V |
| ldo_start | 1 us ramp to 2.0 V: settle_us, vout_peak_v | 2.20 us, 1.2206 V | 2.29 us, 1.2064 V |
| ldo_start | 1 us ramp to 5.0 V: settle_us, vout_peak_v | 0.54 us, 1.2215 V | 0.70 us, 1.2024 V |
| loop | 1 uA, 2.0 V: pm_deg | 63.4 deg | 65.5 deg |
| loop | 100 uA, 2.0 V: pm_deg | 81.9 deg | 91.6 deg |
| step | 2.0 V: undershoot_mv | 93.3 mV | 83.8 mV |
| psrr | 2.0 V: psrr_db | 69.9 dB | 66.4 dB |
| iq | 3.3 V: iq_ua | 7.54 uA | 7.53 uA |

The extraction lowers the phase margin at 100 uA most, through the tap wiring of RD-1 that the feed-forward capacitor only partly restores, and raises the start-up peak through the late power-good trip of RD-2. Every figure still holds its row.

## 6. Pass device

The same script draws the pass device from its schematic, so that a change of that netlist needs no edit of the script unless it brings a new kind of device. Every transistor and resistor of the schematic is placed in one row, nfets first, then pfets and resistors, and transistors wider than 10 um are split into equal fingers. A single MIM capacitor (the 8.7 um cap_mim_m3_1 XCT of the tracking timer) follows the resistors and is taken up to the channel as the divider's feed-forward capacitor is. The 30 pF Cc is the cap_mim_m3_2 of the schematic and the cap_mim_m3_1 of the same size, drawn as a 3 x 3 array of stacked pairs of 28.83 um squares: a cap_mim_m3_1 with VRECT on its met3 plate and CC on its top plate, and above it a mirrored cap_mim_m3_2 with CC on its met4 plate and VRECT on its met5 plate. The met3 plates are joined across the array, the met4 and met5 plates within each column, and each column has one strap of either net to the channel. The cell is 496.0 x 139.7 um (69,305 um2), and Figure 3 shows it. The output sink, the overshoot clamp and the Cc slew drive are drawn the same way from the schematic.

![pass_device](img/pass_device.png)

Figure 3. pass_device. Transistors and resistors on the left, the timer capacitor and the stacked Cc on the right.

The schematic lists XCC2 with VRECT on its top plate, as drawn, and holds no estimated wire loads, because the extraction now gives the wiring. `signoff run signoff/pass_device.toml` gives zero DRC errors (KLayout deck and Magic's full rules) and an LVS match of 74 devices and 7 ports. The extraction gives 2,805 fF of wiring. The nets that carried most of it in the first drawing (71 devices, 2,670 fF, before the faster follower, the output discharge and the hold-off hysteresis) are listed below, with the estimates that the schematic held before.

| Net | Extracted (fF) | Former estimate (fF) | Remark |
|---|---|---|---|
| CC | 1,380 | 10 | 1,293 fF to VRECT, in parallel with Cc (4% of it) |
| REPB | 92 | 5 | |
| PGATE | 74 | 20 | 23 fF to VRECT, 13 fF to VSS |
| TIMER | 58 | 3 | adds 39% to the 0.15 pF of XCT, so the tracking phase lasts longer |
| TRACK | 53 | 3 | 15 fF to TIMER |
| REPA | 51 | 5 | |

## 7. Rectifier

### 7.1 Placement

The same script draws the rectifier from its schematic, which gives every device, size and net. The RFN half (the instances ending in B) is drawn in its own frame, and the RFP half is the same drawing mirrored about the vertical axis between the two inputs. Every device therefore has its mirrored twin at the same distance from the axis: the cross-coupled nfets and main pfets, the auxiliary pfets, C_aux and the pump capacitor of each stage, and the two halves of the tuning capacitor. Only the nets differ between the halves. The met2 tracks, one for each net at its own height, and the crossing of the tuning capacitor's plates are drawn once for both halves.

The device row holds, from the axis outward, the stage 1 nfet, the stage 1 main and auxiliary pfets in one n-well on MID, the stage 2 nfet, the stage 2 pfets in one n-well on VRECT, both C_aux and a substrate tap on VSS. Gates, bodies, sources and C_aux plates are strapped to a channel of met2 tracks above the row, as in the other cells (Section 1). The RF capacitors lie in a row above the channel, with the tuning capacitor halves at the axis and then the stage 1 and stage 2 pump capacitors, each above its own stage.

Each pump node is a met4 bar 2.8 um high over the tops of its stage's nfet and main pfet, with a via stack (three via1, two via2, two via3) on every drain strip, and a 3 um met4 riser runs from the bar straight into the top plate of the pump capacitor. Where the riser crosses the track of its own net, three via2 and via3 join them, and the track carries the node to the opposite nfet gate, the auxiliary pfet gate and the opposite C_aux. The RF nets stay on met3. The bottom plates of each half are joined across the gaps between the capacitors, and the pins RFP and RFN lie on the outer edges of the outermost plates.

The internal nets MID, A1, B1, A2, B2, GA1, GB1, GA2 and GB2 are labelled on their met2 tracks, so that the initial conditions and probes of the testbenches (v(Xrect.MID) in rect and in the power sweep, v(X1.Xrect.MID) in limit) reach them in the extracted netlist.

### 7.2 Plate orientation

The top plate of a cap_mim_m3_1 is met4 and its bottom plate met3, which carries the larger capacitance to the substrate. The orientation of each capacitor is given below, and the schematic lists the top plate first.

| Capacitors | Top plate (met4) | Bottom plate (met3) | Reason |
|---|---|---|---|
| XCP1A, XCP1B, XCP2A, XCP2B (pump) | A1, B1, A2, B2 | RFP, RFN | About 15 fF to the substrate on the input only adds to the shunt capacitance of the match. On the pump node it would divide the pumped swing and be charged and discharged every cycle. |
| XCX1A, XCX1B, XCX2A, XCX2B (C_aux) | GA1, GB1, GA2, GB2 | B1, A1, B2, A2 | The gate swing is set by C_aux against the gate capacitance alone, so the substrate capacitance goes on the pump node, which the 1.5 pF pump capacitor drives. |
| XCINA, XCINB (tuning) | RFN, RFP | RFP, RFN | Two antiparallel halves give each input one bottom plate. |

The schematic had both the pump capacitors and C_aux the other way round and was changed to the drawn order. The tuning capacitor was one 15 um square across the inputs. Its halves are 9.8 um squares, smaller than the schematic needed, because the drawn inputs add about 34 fF each to VSS and 20 fF between them (design failure note on the detuned input match).

### 7.3 Wells

The stage 1 nfets stand side by side across the axis in one deep n-well, whose isolated p-well their guard rings tie to VSS. Each stage 2 nfet has its own deep n-well, with the p-well on MID. Every deep n-well is ringed by a 2 um n-well, which overlaps it by 1.5 um inside and 0.5 um outside and carries an n-tap on VRECT along its centre line. The pfet n-wells keep 4.7 um from every deep n-well (nwell.7 asks for 4.5 um). A substrate tap at each end of the row ties the substrate to VSS, so that the extracted capacitances to the substrate land on VSS.

Magic extracts no junction diode from a deep n-well (its rules for the PDK have one only under the photodiode marker), so LVS cannot match the pw2dn and ps2dn instances that the schematic carried. They were taken out of the schematic, which says so, and the well junctions are in neither the schematic nor the extracted netlist.

### 7.4 Size and extraction

The rectifier as extracted by `signoff run signoff/rectifier.toml` (capacitance only) is summarised below.

| Size (um) | Area (um2) | Devices in LVS | Ports | Wiring capacitance (fF) |
|---|---|---|---|---|
| 160.2 x 57.3 | 9,181 | 22 | 4 | 741 |

The mirrored pairs carry nearly the same wiring capacitance, as the table below shows (total capacitance of each net in the extraction). The gate nodes differ by up to 1.8 fF, because their tracks lie at different heights in the channel.

| Net pair | Total (fF) | To VSS (fF) |
|---|---|---|
| RFP, RFN | 184.5, 185.0 | 33.4, 33.9 |
| A1, B1 | 103.0, 104.4 | 15.1, 15.0 |
| A2, B2 | 110.6, 109.5 | 11.2, 13.6 |
| GA1, GB1 | 20.3, 18.5 | 3.7, 2.2 |
| GA2, GB2 | 17.9, 16.8 | 4.2, 2.6 |

Of the input's total, 65 to 66 fF lie between each input and each of its two pump nodes, mostly where the met4 risers pass over the margins of the bottom plates. They are in parallel with the 1.47 pF pump capacitors. The two inputs couple by 19.7 fF, in parallel with the tuning capacitor.

![rectifier](img/rectifier.png)

Figure 4. rectifier. The RF capacitors are in the upper row (tuning halves at the axis, stage 1 and stage 2 pump capacitors outward), the tracks in the middle and the devices below, with the deep n-well rings of the stage 1 pair at the axis and of each stage 2 nfet further out.

### 7.5 Sign-off

`signoff run signoff/rectifier.toml` ended in SIGNOFF PASS with zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match, the extraction, the row of Section 4 at every corner and the planted fault. The rectifier_drive testbench drives the rectifier alone, with an ideal 200 pF storage capacitor and 10 kOhm, from the RF source and matching inductor of the RF testbenches at +6.9 dBm, from a rail precharged to 4.7 V for 2.5 us. It reads the efficiency as the rect testbench does. The row asks for 33%, the 4.0 V into 10 kOhm of the rail budget in the architecture, because the limiter only takes current from the rail. The planted fault draws every C_aux with its plates exchanged, and lvs on the rectifier fails.
