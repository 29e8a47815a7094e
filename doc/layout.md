# Layout of the regulator core

## 1. Construction

The divider, the error amplifier, the pass device, the shunt limiter, the 200 pF capacitor (mim_200p) and the rectifier are drawn by one script, `layout/core.py`, which `make layout` runs with the EDA Python (it needs the klayout module) for all six cells. The rectifier has a mirrored placement of its own (section 9). Every device comes from the PDK's own Magic generators, run in batch in a separate Magic for each size, so the devices carry the PDK's guard rings, implants and thick-oxide layers. The script then places the devices of a cell in one row and reads the metal of each terminal back from the generated cells. Every terminal is taken up by a met1 strap to a met2 track of its own net in a channel above the row, with one track for each net. Gates and the lower heads of resistors leave sideways into the gap beside their device, and each guard ring is contacted on its left side. The tops of all devices are in line, so that the straps stay short. Tracks of moving nets (taps, selector nodes, FB, PGATE) lie nearest the devices and quiet nets (supplies, trim pins, NBIAS) above them. In the divider the trim gates and the selector pfet wells take a second channel below the row instead (section 10).

The cells are written to `build/layout/CELL.gds`, which is never committed. Ports are labelled on met2 in the top cell, and the limiter and the capacitor also carry them on their wide supply metal (sections 7 and 8). The table below gives the drawn cells as extracted by `signoff run signoff/CELL.toml` for each cell (capacitance only).

| Cell | Size (um) | Area (um2) | Devices in LVS | Wiring capacitance (fF) |
|---|---|---|---|---|
| divider | 374.7 x 169.9 | 63,648 | 91 | 1,170 |
| error_amp | 305.9 x 147.6 | 45,163 | 47 | 640 |
| pass_device | 608.0 x 148.5 | 90,317 | 109 | 3,829 |
| limiter | 86.9 x 262.6 | 22,830 | 11 | 321 |
| mim_200p | 274.9 x 265.2 | 72,900 | 128 | 9,947 |
| rectifier | 158.8 x 56.8 | 9,181 | 22 | 741 |

Each cell also gets a LEF abstract, `build/layout/CELL.lef`, which the script has Magic write from the GDS (`lef write -hide`): the pins as labelled and every other shape as an obstruction. The `lef` key of each cell's configuration hands it to signoff's lef check, which passes for all six. Magic 8.3.629 crashed with a segmentation fault in `lef write` on mim_200p in four of six runs on this machine, at random (an empty LEF was left behind); run with address randomization off (`setarch -R`) it wrote the LEF six times of six, so the script runs Magic that way for every LEF. A crash still stops `make layout`.

Figures 1 to 6 show the cells. They are drawn by `tools/draw_cells.py` (`make pictures`) from the built GDS with the PDK's KLayout layer colours, and the PNG files are committed with that script.

![divider](img/divider.png)

Figure 1. divider. The tap units are in the middle of the row, the long string pieces at both ends.

![error_amp](img/error_amp.png)

Figure 2. error_amp. Input pair, tail, comparator shares, comparator copies, mirror and tail filter from left to right, then the tail boost of the start assist with its switch filter.

## 2. Matching

### 2.1 Divider

The string is drawn as the pieces of the tap table in `oletagsupply/divider.py`, which also generates the schematic, so the netlist and the layout list the same devices. The 17 units between the lowest tap (unit 93) and FB_PG (unit 110) are separate 1.41 x 2.7 um devices in the middle of the row, in order from FB_PG down to the lowest tap. The stretch below the lowest tap (93 units) and the stretch above FB_PG (90 units) are each split into two long devices as long as their units in series. The halves of the lower stretch (47 and 46 units) are placed at equal distance on either side of the tap units, and the halves of the upper stretch (45 and 45 units) further out, also at equal distance. The string below the selected tap and the string above it therefore share the centroid of the tap units in x. Because the device tops are in line, the centroids of the long pieces in y differ by at most 2.7 um (half the difference in length).

The leaves and the first two levels of the selector tree are placed in two mirrored groups of 14 transmission gates on either side of the tap units, so that each tap and each first-level node has a short track. The last level, the feed-forward capacitor and the trim inverters are at the right end.

### 2.2 Error amplifier

Each device of the input pair (XM1 on FB, XM2 on VREF) is two native units of 3/2 um, placed A B B A with a shorted native dummy at each end. The mirror (XM3, XM4) is drawn the same way with pfet units of 3/4 um and dummies tied to VRECT. Both pairs are therefore interdigitated and common-centroid, and the schematic lists the same units, so that schematic and extraction agree on the mirror's current. The twelve tail nfets are one device of twelve fingers of 5/2 um.

The error comparators compare a copy of the mirror diode's current with a share of a tail unit, so their trip points rest on the matching of the copies and the shares. The eleven share units, five of 5/2 um for DN and six of 10/2 um for UP, sit next to the tail and are interleaved U D U D U D U D U D U, so that both groups have their centre in the middle. The two copies, each two long pfets in series, are placed A B B A next to the mirror. The boost share, the switches, the hold, the DN inverter and the switch filter follow in the schematic's order. The 1 MOhm tail filter is drawn as three straight 0.69 x 115 um pieces in series, which LVS merges into the 345 um of the schematic. Three pieces keep the cell near the height of the divider's long pieces while adding only two behavioural bodies to every simulation.

## 3. Feed-forward capacitor

The divider holds a 12 x 12 um cap_mim_m3_1 (about 0.3 pF) from VOUT to FB, with its top plate on FB. Without it the wiring of the drawn taps (15 to 30 fF each to quiet nets, about 200 kOhm into the string) delays FB against VOUT near the loop crossover at 100 uA, and the extracted core lost about 25 degrees of phase margin. The case and the three layout attempts are kept in the design failure note on the divider tap wiring. A second capacitor of the same size carries VOUT to FB_PG. Without it the drawn string made power good rise about 0.1 V late on a fast start (design failure note on the power-good tap). Both capacitors are placed at the right end of the row, 3.5 um apart, and are findings RD-1 and RD-2 of the design review.

## 4. Sign-off of the drawn cells

Each cell has its own configuration of kind analog, with the three corners of the supply chain and one own row on its own testbench (the divider has a second, section 10, and the error amplifier two more). The six runs below ended in SIGNOFF PASS (zero DRC errors in the KLayout deck and in Magic's full rules, LVS match, extraction, the row at every corner). Only the error amplifier's trip rows run mismatch, 20 fixed-seed samples a corner, and the table gives their worst sample at each corner.

| Cell | Row | Testbench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| divider | divider_code8_ratio | divider_ratio.ratio_code8 | 0.4975 to 0.5025 | 0.500093 | 0.500088 | 0.500108 |
| divider | divider_fb_lift | divider_lift.fb_lift_mv | at most 60 mV | 51.2 | 56.6 | 44.7 |
| error_amp | amp_offset | amp_offset.offset_mv | -5 to 5 mV | 0.555 | 0.462 | 1.191 |
| error_amp | dn_margin | amp_trip.dn_margin_mv | at least 10 mV | 16.73 | 18.64 | 14.88 |
| error_amp | up_margin | amp_trip.up_margin_mv | at least 10 mV | 15.56 | 11.68 | 16.65 |
| pass_device | pass_dropout | pass_dropout.dropout_v | at most 0.4 V | 0.0529 | 0.0654 | 0.0465 |
| limiter | limiter_clamp_1ma | limiter_clamp.vrect_1ma_v | 4.0 to 4.9 V | 4.6826 | 4.8081 | 4.5458 |
| mim_200p | mim_200p_capacitance | mim_cap.capacitance_pf | 175 to 238 pF | 208.97 | 233.48 | 185.76 |
| rectifier | rectifier_drive_efficiency | rectifier_drive.efficiency_pct | at least 33% | 46.37 | 45.20 | 43.10 |

The divider_ratio testbench holds VOUT at 1.2 V at code 8 and reads FB / VOUT. The amp_offset testbench closes the amplifier around a pass pfet (W/L 50/0.5 um) with FB tied to VOUT at 10 uA and reads VOUT less VREF. The amp_trip testbench holds PGATE at 0.7 V and at 1 V below the rail, sweeps FB in steps of 0.2 mV with the boost off, and takes the regulation point where PGATE draws no current. It reads the FB error from there to where DN rises through 0.5 V, and to where UP rises through 0.5 V. Below 0.5 V neither switch of the pass device conducts more than a few nA, so a margin above zero means that DN and UP are off in regulation. The pass_dropout testbench runs the pass device at 2.0 V at every corner with its gate held at 0.55 V through 10 kOhm, EN high and PG rising at 1 us, and a 100 uA sink on VOUT that collapses below about 0.3 V. It reads VRECT less VOUT 7 us later, when the tracking timer has ended the start-up phase. The start assist's bleed of about 30 uA is then still on, so the pass transistor carries about 130 uA. The gate is held above the error amplifier's floor rather than at VSS. With FB only 5 mV below VREF the amplifier already pulls PGATE to 0.37 to 0.50 V at 2.0 V (error_amp schematic, all three corners), so in dropout the pass device has at least this drive. The limit leaves half of the 0.8 V between a 2.0 V rail and a 1.2 V output, so that in regulation PGATE stays clear of the amplifier's floor. The limiter_clamp testbench forces a current into VRECT of the limiter alone, decoupled by a 30 x 30 um cap_mim_m3_1, with 1 us edges to 10 uA and then to 1 mA, and reads VRECT over the last microsecond of each step. The upper bound is the limiter window of the oletagsupply architecture (section 4.5), at most 4.9 V at 1 mA at slow and cold. The lower bound keeps 1 mA out of the 4.0 V rail that the rectifier is sized to give into 10 kOhm. The same run prints the rail at 10 uA (4.0876 V at tt, 4.3476 V at ss_cold, 3.8070 V at ff_hot), which keeps the other side of that window (under 10 uA at 3.7 V at fast and hot) without a row of its own. The mim_cap testbench drives TOP from vdd through 1 kOhm with BOT on VSS and reads the capacitance from the admittance at 1 MHz. The kit's MIM corners move the schematic's 200 pF to 176.7 pF (ff_hot) and 224.3 pF (ss_cold), and no run has shown the chain with less, so the lower bound is 175 pF. Above 238 pF, charging C_store and C_out at slow and cold would use more than half of the 1.15 us margin of the field-on to release budget (oletagsupply architecture, section 4.3), which sets the upper bound. The divider configuration also holds the planted layout fault: the layout script exchanges the taps of codes 8 and 11 at the leaves, and lvs on the divider fails.

## 5. Extracted core in the chain

With the `layout` keys in the supply chain's configuration, every testbench that holds a drawn cell simulates its capacitance-only extraction. Since the limiter and mim_200p are drawn, that is every testbench of the chain, and since the rectifier is drawn too (section 9), only the bias and bor remain schematics. The comparison below was made with the divider, the error amplifier and the pass device drawn, before the other three were. The first table below compares some of those figures at tt with a run of the same testbenches on the schematics (`signoff sim signoff/oletagsupply.toml codes ldo_start loop step psrr iq --corner tt --schematic`).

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

The limit, rect and field_on testbenches were run with the drawn limiter and capacitor at the three corners (`signoff sim signoff/oletagsupply.toml limit rect field_on --corner tt,ss_cold,ff_hot -j 2`, extracted) and again on the schematics (the same command with `--schematic`). Note that limit holds the whole chain, so its extracted run also carries the drawn divider, error amplifier and pass device, while rect and field_on hold only the rectifier (schematic), the limiter and C_store. The chain, ldo_sequence and the other testbenches were not run with the new cells. The table below gives the figures.

| Testbench | Figure | tt extracted | tt schematic | ss_cold extracted | ss_cold schematic | ff_hot extracted | ff_hot schematic |
|---|---|---|---|---|---|---|---|
| limit | vrect_max_v (V) | 4.7531 | 4.7503 | 4.7780 | 4.7768 | 4.7223 | 4.7171 |
| limit | vrect_v (V) | 4.5220 | 4.5548 | 4.6898 | 4.7026 | 4.3185 | 4.3807 |
| rect | efficiency_pct (%) | 39.001 | 39.002 | 41.155 | 41.154 | 35.706 | 35.704 |
| rect | vrect_drift_mv (mV) | -0.060 | -0.034 | 0.019 | -0.022 | 0.025 | -0.113 |
| field_on | vrect_max_v (V) | 4.5561 | 4.5612 | 4.7117 | 4.7275 | 4.3764 | 4.3754 |
| field_on | vrect_end_v (V) | 4.5461 | 4.5462 | 4.6881 | 4.6883 | 4.3728 | 4.3729 |

The rows rail_limit, rectifier_efficiency and field_on_rail_limit hold in both. The settled rails do not move, because the limiter's devices are drawn exactly as in the schematic and its wiring only adds capacitance. On field-on the rail rises more slowly with the extracted capacitor, which is 9 pF larger (section 8), and at ss_cold the peak falls from 4.7275 V at 1.643 us to 4.7117 V at 1.717 us, while GATE follows the same course in both waveforms (0.94 V at the peak, 0.945 V settled). The limit testbench's vrect_v is the mean of the last 50 ns of a 200 ns run from a 4.8 V precharge, so the rail is still moving there. At ff_hot it reads 62 mV lower on the extracted cells. A run with only the limiter and the capacitor extracted (the same command at ff_hot with a copy of the configuration that holds only their `layout` keys) gave 4.3651 V, so 16 mV of the difference comes from the new cells and the rest from the drawn core.

## 6. Pass device

The same script draws the pass device from its schematic, so that a change of that netlist needs no edit of the script unless it brings a new kind of device. Every transistor and resistor of the schematic is placed in one row, nfets first, then pfets and resistors, and transistors wider than 10 um are split into equal fingers. A single MIM capacitor (the 8.7 um cap_mim_m3_1 XCT of the tracking timer) follows the resistors and is taken up to the channel as the divider's feed-forward capacitor is. The 30 pF Cc is the cap_mim_m3_2 of the schematic and the cap_mim_m3_1 of the same size, drawn as a 3 x 3 array of stacked pairs of 28.83 um squares: a cap_mim_m3_1 with VRECT on its met3 plate and CC on its top plate, and above it a mirrored cap_mim_m3_2 with CC on its met4 plate and VRECT on its met5 plate. The met3 plates are joined across the array, the met4 and met5 plates within each column, and each column has one strap of either net to the channel. The cell is 496.0 x 139.7 um (69,305 um2), and Figure 3 shows it. The output sink, the overshoot clamp and the Cc slew drive are drawn the same way from the schematic.

![pass_device](img/pass_device.png)

Figure 3. pass_device. Transistors and resistors on the left, the timer capacitor, the start assist's hold capacitor and the stacked Cc on the right.

The schematic lists XCC2 with VRECT on its top plate, as drawn, and holds no estimated wire loads, because the extraction now gives the wiring. `signoff run signoff/pass_device.toml` gives zero DRC errors (KLayout deck and Magic's full rules) and an LVS match of 109 devices and 11 ports with the start assist. The extraction gives 3,829 fF of wiring. The nets that carried most of it in the first drawing (71 devices, 2,670 fF, before the faster follower, the output discharge and the hold-off hysteresis) are listed below, with the estimates that the schematic held before.

| Net | Extracted (fF) | Former estimate (fF) | Remark |
|---|---|---|---|
| CC | 1,380 | 10 | 1,293 fF to VRECT, in parallel with Cc (4% of it) |
| REPB | 92 | 5 | |
| PGATE | 74 | 20 | 23 fF to VRECT, 13 fF to VSS |
| TIMER | 58 | 3 | adds 39% to the 0.15 pF of XCT, so the tracking phase lasts longer |
| TRACK | 53 | 3 | 15 fF to TIMER |
| REPA | 51 | 5 | |

## 7. Limiter

The limiter is drawn from its schematic in one row: the 1.4 MOhm sense resistor (0.35 x 250 um) at the left, the sense stack (XD1, XD2), the 2/1 copy XMF, the pfet mirror (XMPA, XMPB), the gate diode XMG and the four parts of the shunt (XSH1 to XSH4). Every transistor is a single finger, so each shunt part is one 150 um wide device. Magic extracts every finger as its own transistor, and the shunt in 10 um fingers made the field_on testbench about three times slower (design failure note on the limiter's fingers). The resistor stays one straight device for the same reason, and its length sets the height of the cell. The cell is 86.9 x 262.6 um (22,830 um2), and Figure 4 shows it.

![limiter](img/limiter.png)

Figure 4. limiter. Sense resistor at the left, the short transistors at the top, the shunt at the right under its met3 rails.

The gate diode stands next to the first shunt part, with the same length (1 um) and orientation, and the two mirror pfets (L = 2 um) stand side by side. Neither pair is common-centroid. The knee is set by the sense stack and resistor, and between 10 uA and 1 mA the clamp rises by about 0.3 V a decade at tt, so a 10 percent error in the current gain of 600 moves the 1 mA point by about 12 mV.

The shunt current leaves on eight met3 rails, 4 um wide, across the four parts, VRECT and VSS in turn. Each rail is tied to its own strips by via1 and via2 columns and to a 4 um met4 spine of its net at one end of the rails. The spines carry the VRECT and VSS port labels beside those on met2, so the upper level connects there and the 0.3 um tracks of the channel carry none of the shunt current. The PDK gives no current density rule. No strip segment carries more than a fifth of its part's current, and a spine carries 0.25 mA per um of width at a 1 mA clamp.

`signoff run signoff/limiter.toml` gives zero DRC errors (KLayout deck and Magic's full rules) and an LVS match of 11 devices and 2 ports. The extraction gives 321 fF of wiring, which replaces the estimated wire loads that the schematic held. The table below lists the nets.

| Net | Extracted (fF) | Former estimate (fF) | Remark |
|---|---|---|---|
| GATE | 108 | 10 | 65 fF to VSS, 41 fF to VRECT |
| S1 | 14 | 2 | |
| PD | 12 | 3 | |
| SENSE | 10 | 5 | |
| VRECT to VSS | 184 | | in parallel with C_store |

The generator contacts each gate at the bottom of its finger, 150 um from the channel. One met1 bar joins the four gate contacts there and rises once, in the gap beside the gate diode, into the diode's own gate strap. Four straps up the shunt, as the row draws them, gave 180 fF on GATE. The remaining 108 fF add about 7 percent to the 1.5 pF of shunt gate, and GATE follows the same course in the extracted and the schematic field_on waveforms (section 5).

## 8. 200 pF capacitor

mim_200p is an 8 x 8 array of stacked pairs of 27.80 um squares, the largest that the PDK's MIM generator draws being 30 um. Each pair is a cap_mim_m3_1 with BOT on its met3 plate and TOP on its met4 plate, and above it a mirrored cap_mim_m3_2 with TOP on its met4 plate and BOT on its met5 plate. The stack is drawn by the method that draws Cc in the pass device. Both outer plates are BOT, which is VSS for C_store and C_out, so the plate that faces the substrate carries no signal. The schematic lists the 128 devices as drawn, the upper ones with BOT first because a MIM's top plate comes first. It gives 199.99 pF at tt (`signoff sim signoff/mim_200p.toml mim_cap --corner tt --schematic`). The cell is 274.9 x 265.2 um (72,900 um2), and Figure 5 shows it. No device needs matching.

![mim_200p](img/mim_200p.png)

Figure 5. mim_200p. The array with the met4 and met5 buses along the top.

The met3 plates are joined across the array and the met4 and met5 plates within each column. Every column then runs up to a met4 bus (TOP) and a met5 bus (BOT), both 10 um wide, which carry the port labels. The cell draws no channel (design failure note on the capacitor's channel track). From the PDK's sheet resistances the buses measure about 1.3 ohm (met4) and 0.8 ohm (met5) end to end, and a column about 1 ohm from its lowest pair to the bus, against about 110 ohm for a 0.3 um met2 track across the array. These are estimates, because the extraction holds capacitance only.

`signoff run signoff/mim_200p.toml` gives zero DRC errors and an LVS match of 128 devices and 2 ports. The extraction gives 9,947 fF of wiring: 8,791 fF from TOP to BOT, 968 fF from BOT to the substrate and 188 fF from TOP to the substrate. The 8.79 pF between the plates is 144 fF for each pair, and Magic finds 68 fF and 58 fF between the plates of a single generated cap_mim_m3_1 and cap_mim_m3_2 of this size extracted alone. It comes from met4 over met3 and met5 over met4 across the plates, where the MIM's own top plate lies between the two metals, so it is probably counted a second time beside the model's capacitance. The simulations carry it as extracted, which puts the capacitor 4.5 percent high (208.97 pF at tt, section 4). Cc in the pass device carries the same share (section 6).

## 9. Rectifier

### 9.1 Placement

The same script draws the rectifier from its schematic, which gives every device, size and net. The RFN half (the instances ending in B) is drawn in its own frame, and the RFP half is the same drawing mirrored about the vertical axis between the two inputs. Every device therefore has its mirrored twin at the same distance from the axis: the cross-coupled nfets and main pfets, the auxiliary pfets, C_aux and the pump capacitor of each stage, and the two halves of the tuning capacitor. Only the nets differ between the halves. The met2 tracks, one for each net at its own height, and the crossing of the tuning capacitor's plates are drawn once for both halves.

The device row holds, from the axis outward, the stage 1 nfet, the stage 1 main and auxiliary pfets in one n-well on MID, the stage 2 nfet, the stage 2 pfets in one n-well on VRECT, both C_aux and a substrate tap on VSS. Gates, bodies, sources and C_aux plates are strapped to a channel of met2 tracks above the row, as in the other cells (section 1). The RF capacitors lie in a row above the channel, with the tuning capacitor halves at the axis and then the stage 1 and stage 2 pump capacitors, each above its own stage.

Each pump node is a met4 bar 2.8 um high over the tops of its stage's nfet and main pfet, with a via stack (three via1, two via2, two via3) on every drain strip, and a 3 um met4 riser runs from the bar straight into the top plate of the pump capacitor. Where the riser crosses the track of its own net, three via2 and via3 join them, and the track carries the node to the opposite nfet gate, the auxiliary pfet gate and the opposite C_aux. The RF nets stay on met3. The bottom plates of each half are joined across the gaps between the capacitors, and the pins RFP and RFN lie on the outer edges of the outermost plates.

The internal nets MID, A1, B1, A2, B2, GA1, GB1, GA2 and GB2 are labelled on their met2 tracks, so that the initial conditions and probes of the testbenches (v(Xrect.MID) in rect and in the power sweep, v(X1.Xrect.MID) in limit) reach them in the extracted netlist.

### 9.2 Plate orientation

The top plate of a cap_mim_m3_1 is met4 and its bottom plate met3, which carries the larger capacitance to the substrate. The orientation of each capacitor is given below, and the schematic lists the top plate first.

| Capacitors | Top plate (met4) | Bottom plate (met3) | Reason |
|---|---|---|---|
| XCP1A, XCP1B, XCP2A, XCP2B (pump) | A1, B1, A2, B2 | RFP, RFN | About 15 fF to the substrate on the input only adds to the shunt capacitance of the match. On the pump node it would divide the pumped swing and be charged and discharged every cycle. |
| XCX1A, XCX1B, XCX2A, XCX2B (C_aux) | GA1, GB1, GA2, GB2 | B1, A1, B2, A2 | The gate swing is set by C_aux against the gate capacitance alone, so the substrate capacitance goes on the pump node, which the 1.5 pF pump capacitor drives. |
| XCINA, XCINB (tuning) | RFN, RFP | RFP, RFN | Two antiparallel halves give each input one bottom plate. |

The schematic had both the pump capacitors and C_aux the other way round and was changed to the drawn order. The tuning capacitor was one 15 um square across the inputs. Its halves are 9.8 um squares, smaller than the schematic needed, because the drawn inputs add about 34 fF each to VSS and 20 fF between them (design failure note on the detuned input match).

### 9.3 Wells

The stage 1 nfets stand side by side across the axis in one deep n-well, whose isolated p-well their guard rings tie to VSS. Each stage 2 nfet has its own deep n-well, with the p-well on MID. Every deep n-well is ringed by a 2 um n-well, which overlaps it by 1.5 um inside and 0.5 um outside and carries an n-tap on VRECT along its centre line. The pfet n-wells keep 4.7 um from every deep n-well (nwell.7 asks for 4.5 um). A substrate tap at each end of the row ties the substrate to VSS, so that the extracted capacitances to the substrate land on VSS.

Magic extracts no junction diode from a deep n-well (its rules for the PDK have one only under the photodiode marker), so LVS cannot match the pw2dn and ps2dn instances that the schematic carried. They were taken out of the schematic, which says so, and the well junctions are in neither the schematic nor the extracted netlist.

### 9.4 Size and extraction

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

Figure 6. rectifier. The RF capacitors are in the upper row (tuning halves at the axis, stage 1 and stage 2 pump capacitors outward), the tracks in the middle and the devices below, with the deep n-well rings of the stage 1 pair at the axis and of each stage 2 nfet further out.

### 9.5 Sign-off

`signoff run signoff/rectifier.toml` ended in SIGNOFF PASS with zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match, the extraction, the row of section 4 at every corner and the planted fault. The rectifier_drive testbench drives the rectifier alone, with an ideal 200 pF storage capacitor and 10 kOhm, from the RF source and matching inductor of the RF testbenches at +6.9 dBm, from a rail precharged to 4.7 V for 2.5 us. It reads the efficiency as the rect testbench does. The row asks for 33%, the 4.0 V into 10 kOhm of the rail budget in the architecture, because the limiter only takes current from the rail. The planted fault draws every C_aux with its plates exchanged, and lvs on the rectifier fails.

## 10. Divider coupling to the rail

In the first drawing every net of the divider had its track in the channel above the row, with the trim nets and VRECT at the top. The gate strap of each of the 60 selector transistors and the well contact of each selector pfet therefore ran up past every tap and selector track, and each crossing coupled the rail or a trim line that follows it into the string. Magic found about 100 fF from the taps, the selector nodes and FB to VRECT, TRIM3 and TRIM0_N to TRIM2_N at code 8 (60 fF of it to VRECT). While the rail climbed after power good, this current lifted FB above VOUT / 2, and VOUT sagged (RD-3 of the design review).

The trim gates and the pfet wells now leave the devices downward, to a second channel of met2 tracks under the row, so that none of their straps crosses a tap or selector track. The trim inverters at the right end keep their source and drain straps in the upper channel, and each net that has tracks in both channels is joined by a met3 riser beyond the right end of the row. The coupling from the string and selector nodes to VRECT and the trim nets falls to about 14 fF, of which 11 fF is to VRECT, mostly the selector pfets' own metal over their n-well.

The divider_lift testbench (divider configuration) holds VOUT at 1.2 V through 100 Ohm at code 8 and ramps the rail from 2.0 to 5.0 V at 5 V/us, faster than any field-on edge of the chain. It reads the rise of FB and FB_PG above their levels before the ramp. The table below gives `signoff sim signoff/divider.toml divider_lift --corner tt,ss_cold,ff_hot` on the first drawing (commit 1036cf7), on the present drawing and with `--schematic`. The schematic part, which the extraction cannot remove, comes from the selector's own junction and overlap capacitance.

| Corner | FB lift, first drawing (mV) | FB lift, present drawing (mV) | FB lift, schematic (mV) | FB_PG lift, first / present (mV) |
|---|---|---|---|---|
| tt | 132.0 | 51.2 | 40.6 | 123.8 / 48.4 |
| ss_cold | 144.3 | 56.6 | 46.1 | 135.3 / 53.4 |
| ff_hot | 116.4 | 44.7 | 34.8 | 109.1 / 42.1 |

The own row divider_fb_lift holds the lift to at most 60 mV at every corner. With the smaller lift the release delay of bor was shortened from 0.22 to 0.16 pF of timing capacitance (1.8 us at ss_cold and 1.2 us at ff_hot in the model testbench, against 2.4 and 1.6 us before). The chain then releases at 3.861 us at ss_cold with VOUT at 1.1994 V, and at 2.621 us at ff_hot with VOUT at 1.2050 V (`signoff sim signoff/oletagsupply.toml chain --corner ss_cold,ff_hot`, extracted core, schematic rectifier, limiter and capacitors, 50 ps deck). The model's release time is 3.225, 3.877 and 2.609 us at tt, ss_cold and ff_hot (`signoff sim signoff/oletagsupply.toml model --corner tt,ss_cold,ff_hot`, every drawn cell extracted), which meets the goal of at most 4.0 us. The loop, ldo_start and step testbenches on the rerouted divider gave at least 58.1 degrees of phase margin, a settling of at most 2.61 us and an undershoot of at most 98.7 mV at the three corners, within their rows.
