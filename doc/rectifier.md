# Rectifier and limiter

## 1. Circuit

The rectifier turns the differential 915 MHz input (RFP, RFN) into the rail VRECT on the 200 pF storage capacitor. It has two cross-coupled differential stages. Each stage is a bridge of two nfets to the stage floor and two pfets to the stage top, driven through MIM pump capacitors from RFP and RFN. Stage 1 runs from VSS to the internal node MID, and stage 2 is stacked on it from MID to VRECT, so the two stage voltages add.

Threshold compensation follows the auxiliary arrangement of Design and Performance Analysis of a Low Power Small Area RFID Transponder for Wireless Communication Applications (chapter 4, Figures 4.3 to 4.5, Equations 4.5 to 4.11). The gate of each main pfet is not tied to the opposite input. It is driven from the opposite input through a capacitor C_aux, and a small auxiliary pfet, switched by the pfet's own drain node, returns the gate to the stage top once a cycle. C_aux therefore holds the gate a DC step below the stage top while the RF swings it. C_aux is deliberately close to the main gate capacitance (about 76 fF against 60 fF), so the gate swings by a little more than half the input. A larger C_aux drives the gate harder and lets the pfet conduct backwards before its drain has crossed the stage top, which cost as much as it gained (Section 4).

A MIM capacitor across RFP and RFN sets the shunt capacitance of the L-match. Behind the 1.5 pF pump capacitors the stage inputs look almost resistive, so without it the series inductor had to be about 130 nH, and its own Q = 20 loss then took most of the power.

The nfets sit in isolated p-wells over deep n-well, with each p-well tied to its stage floor. The deep n-well is tied to VRECT. The well junctions (p-well to deep n-well, deep n-well to substrate) and the n-well junctions of the pfets to the substrate are not in the schematic, because Magic extracts no deep n-well diode from the drawn wells and LVS could not match them (Section 7). They stay reverse biased in operation.

The limiter senses VRECT with two diode-connected nfet_g5v0d10v5 devices in series into a 1.4 MOhm res_xhigh_po resistor to VSS. The stack devices are long and narrow (0.7/20 um) so that at the knee, about 0.55 uA, they run near the zero-temperature-coefficient current density. The resistor voltage (SENSE) drives a 2/1 um copy of the shunt, a 1:10 pfet mirror returns ten times the copy current into a 20/1 um diode (GATE), and the 600/1 um shunt nfet from VRECT to VSS mirrors that diode. The current gain from SENSE to the shunt is 600, as if SENSE drove the shunt directly, but SENSE carries only the small copy and GATE is charged and discharged by the mirror and the diode, so the shunt follows the rail on the field-on edge.

## 2. Sizes

The device sizes of both cells are listed below. Capacitances include the 0.15 um edge growth of the MIM model. Each pump capacitor has its top plate on the pump node and each C_aux its top plate on the main pfet gate (Section 7).

| Cell | Device | Type | Size | Value |
|---|---|---|---|---|
| rectifier | XCINA, XCINB (tuning, antiparallel) | cap_mim_m3_1 | 9.8 x 9.8 um each | 0.40 pF together |
| rectifier | XCP1A, XCP1B, XCP2A, XCP2B (pump) | cap_mim_m3_1 | 27 x 27 um | 1.47 pF |
| rectifier | XMN1A, XMN1B, XMN2A, XMN2B | nfet_g5v0d10v5 | W/L = 20/0.5 um | |
| rectifier | XMP1A, XMP1B, XMP2A, XMP2B (main) | pfet_g5v0d10v5 | W/L = 40/0.5 um | |
| rectifier | XMX1A, XMX1B, XMX2A, XMX2B (auxiliary) | pfet_g5v0d10v5 | W/L = 2/0.5 um | |
| rectifier | XCX1A, XCX1B, XCX2A, XCX2B (C_aux) | cap_mim_m3_1 | 6 x 6 um | 76 fF |
| limiter | XD1, XD2 (sense stack) | nfet_g5v0d10v5 | W/L = 0.7/20 um | |
| limiter | XR (sense resistor) | res_xhigh_po | 0.35 x 250 um | 1.4 MOhm |
| limiter | XMF (shunt copy) | nfet_g5v0d10v5 | W/L = 2/1 um | |
| limiter | XMPA, XMPB (mirror) | pfet_g5v0d10v5 | W/L = 2/2 and 20/2 um | |
| limiter | XMG (gate diode) | nfet_g5v0d10v5 | W/L = 20/1 um | |
| limiter | XSH1 to XSH4 (shunt) | nfet_g5v0d10v5 | W/L = 150/1 um each | |

## 3. Operation at +7 dBm

The RF testbenches drive the input from two antiphase 0.7 V peak sources behind 25 Ohm each (4.9 mW available) through a series inductor of L = 48 nH, split as 24 nH a leg with 6.90 Ohm each for Q = 20 at 915 MHz. L was chosen at tt with 10 kOhm on the rail as the value that gives the most power into the load with the limiter left out. Short runs of 150 ns with a 10 pF store in place of C_store gave 39.1, 44.6, 45.2, 45.1, 44.8 and 40.7% at 40, 45, 47, 49, 50 and 55 nH. Every RF testbench must use the same value.

The rect testbench loads the rectifier, limiter and C_store with 10 kOhm, starts from a rail precharged to 4.36 V, and runs 330 ns (about 300 carrier cycles). The efficiency is the DC power in the load over the last 55 ns, divided by 4.9 mW, and the drift is the change of the mean rail between the last two 55 ns windows. The results below are from the schematic as it was before the rectifier was drawn, with one 15 um tuning capacitor, the well diodes and estimated wire loads. Section 7 gives the drawn rectifier.

| Corner | efficiency_pct | vrect_v (V) | vrect_drift_mv |
|---|---|---|---|
| tt | 38.93 | 4.368 | +2.3 |
| ss_cold | 39.93 | 4.423 | +11.6 |
| ff_hot | 35.86 | 4.192 | -5.6 |

At tt and ss_cold the limiter sets the rail, because the rectifier alone would lift 10 kOhm to 4.71 V at tt. The precharge suits tt, so the rail is still moving a little at the other corners. The figures are from `signoff sim` runs of the rect testbench with the limiter of Section 1. With fast transistors and high resistors at 70 C, a crossing outside the sign-off corners, the same testbench gives 32.84% at 4.012 V.

## 4. Effect of threshold compensation

The rect_uncompensated testbench is the rect testbench with the rectifier replaced by a testbench-only copy (rectifier_uncompensated) in which the main pfet gates are tied straight to the opposite input and the auxiliary pfets and C_aux are left out. Its deck is not a sign-off row. It was run with ngspice on a copy of the rect testbench's generated deck with the subcircuit exchanged. The table compares the two from the schematic. Both were run with the earlier limiter, in which SENSE drove the shunt directly.

| Corner | Compensated efficiency (%) | Compensated rail (V) | Uncompensated efficiency (%) | Uncompensated rail (V) |
|---|---|---|---|---|
| tt | 38.37 | 4.336 | 36.84 | 4.249 |
| ss_cold | 39.84 | 4.418 | 37.54 | 4.289 |
| ff_hot | 34.06 | 4.085 | 33.62 | 4.059 |

The uncompensated runs were still falling at the end (drift -10.6, -9.0 and -20.6 mV at tt, ss_cold and ff_hot). With the limiter in place the difference is small, because the limiter clamps the compensated rail. The rectifier's own gain shows with the limiter left out. The same testbench at tt, run for 1 us without the limiter, gives 45.3% at 4.712 V compensated and 38.9% at 4.367 V uncompensated.

## 5. Limiter

The limiter currents below come from DC sweeps of the limiter cell alone on a forced rail (schematic). The requirements are under 10 uA at 3.7 V at ff_hot and VRECT under 4.9 V while sinking 1 mA at ss_cold.

| Corner | Current at 3.7 V (uA) | VRECT at 10 uA (V) | VRECT at 100 uA (V) | VRECT at 1 mA (V) | Current at 5.0 V (mA) |
|---|---|---|---|---|---|
| tt | 0.83 | 4.09 | 4.37 | 4.68 | 3.8 |
| ss_cold | 0.26 | 4.36 | 4.58 | 4.83 | 2.6 |
| ff_hot | 6.5 | 3.77 | 4.13 | 4.50 | 5.5 |

The knee follows the resistor against the transistors. With slow transistors and low resistors at -20 C the 1 mA point lies at 5.00 V, and with fast transistors and high resistors at 70 C the current at 3.7 V is 15.9 uA (DC sweeps, schematic). Both crossings lie outside the sign-off corners, and the earlier limiter gave 4.97 V and 16.9 uA there.

The limit testbench runs the whole tag_supply with no load on VOUT at +7 dBm. The rail is precharged to 4.8 V and VOUT is held at 1.2 V while the operating point is found. vrect_max_v is the highest rail after the first 5 ns, and vrect_v is the mean of the last 50 ns of the 200 ns run. The field_on testbench starts the rectifier, the limiter and C_store from empty at +7 dBm, with 47 kOhm on the rail in place of the regulator, and runs 4 us. vrect_max_v is the highest rail and vrect_end_v the mean of the last 50 ns. The table gives both from `signoff sim` runs on the schematic.

| Corner | limit vrect_max_v (V) | limit vrect_v (V) | field_on vrect_max_v (V) | field_on vrect_end_v (V) |
|---|---|---|---|---|
| tt | 4.751 | 4.539 | 4.559 | 4.546 |
| ss_cold | 4.777 | 4.694 | 4.723 | 4.688 |
| ff_hot | 4.718 | 4.357 | 4.376 | 4.373 |

On field_on the rail rises at about 1.3 V/us as it nears the knee at ss_cold, and the shunt takes it over within 0.1 us. With the earlier limiter the same testbench peaked at 5.130 V at ss_cold, 5.009 V at tt and 4.783 V at ff_hot, because SENSE carried the 1.5 pF shunt gate. With slow transistors and low resistors at -20 C, field_on peaks at 4.909 V (outside the sign-off corners, schematic).

Every node of the limiter lies between VSS and VRECT, so no device of the cell sees more than the rail. No device of the rectifier saw more than 4.78 V between any two terminals in a 200 ns run with no load from a 4.9 V precharge at ss_cold and ff_hot, with the earlier limiter.

## 6. Simulation time

The rect testbench takes 14 s of CPU at tt. The limit testbench takes 200 to 220 s at each corner, most of it in the regulator and reset blocks of the chain. The field_on testbench takes 44 s at ss_cold.

## 7. Drawn rectifier

The rectifier is drawn (Layout of the regulator core, section 9), and every testbench that holds it (rect, limit, field_on, chain, gap, iq and model) simulates its capacitance-only extraction. Drawing it changed the schematic in three ways. The tuning capacitor is two antiparallel halves of 9.8 um (about 0.40 pF together), the pump capacitors and C_aux have their top plates on the pump node and on the gate, and the well diodes and estimated wire loads are gone.

The rect testbench now runs 2.5 us from the 4.36 V precharge, and its efficiency and drift come from the last two 100 ns windows. The table below gives it at each corner from the schematic and from the extracted layout. The schematic columns come from `signoff sim signoff/oletagsupply.toml rect --corner tt,ss_cold,ff_hot --schematic`, the extracted ones from the same command without `--schematic` after `make layout`. The drift of every run lay within 0.002 mV.

| Corner | Schematic efficiency_pct | Schematic vrect_v (V) | Extracted efficiency_pct | Extracted vrect_v (V) |
|---|---|---|---|---|
| tt | 38.49 | 4.343 | 39.03 | 4.373 |
| ss_cold | 42.09 | 4.541 | 41.45 | 4.507 |
| ff_hot | 33.63 | 4.060 | 35.65 | 4.180 |

The rectifier_drive testbench of the rectifier's own configuration drives the rectifier alone into an ideal 200 pF capacitor and 10 kOhm, from a 4.7 V precharge for 2.5 us, and reads the efficiency in the same way. Its figures are given below, from `signoff sim signoff/rectifier.toml rectifier_drive --corner tt,ss_cold,ff_hot` with and without `--schematic`.

| Corner | Schematic efficiency_pct | Extracted efficiency_pct | Extracted vrect_v (V) |
|---|---|---|---|
| tt | 43.59 | 46.37 | 4.767 |
| ss_cold | 47.18 | 45.20 | 4.706 |
| ff_hot | 36.53 | 43.10 | 4.596 |

The schematic now falls below the extraction at tt and ff_hot, because the tuning capacitor was sized with the capacitance of the drawn inputs, about 34 fF from each input to VSS and 20 fF between them (design failure note on the detuned input match). With the limiter in place the rail is clamped, so the extraction gains less in the rect testbench than the rectifier alone gains.

The field_on testbench on the extracted rectifier gives the figures below (`signoff sim signoff/oletagsupply.toml field_on --corner tt,ss_cold,ff_hot`). They lie within 6 mV of the schematic figures of Section 5, and the own row field_on_rail_limit holds at every corner. At ss_cold the rail rises at about 3.5 V/us in the first microsecond and peaks at 1.63 us.

| Corner | vrect_max_v (V) | vrect_end_v (V) |
|---|---|---|
| tt | 4.560 | 4.547 |
| ss_cold | 4.727 | 4.691 |
| ff_hot | 4.382 | 4.379 |

The other testbenches that hold the rectifier were run at tt alone on the extracted rectifier, with the figures below (`signoff sim signoff/oletagsupply.toml BENCH --corner tt`). The limit testbench reaches the rectifier's MID through its initial condition, as rect does. The chain testbench was not run on the extracted rectifier.

| Testbench | Figures at tt |
|---|---|
| limit | vrect_max_v 4.751 V, vrect_v 4.532 V |
| iq | iq_ua 7.765 uA, of which the rectifier's reverse leakage is 0.045 nA |
| gap | held 1, lowest VRECT 2.204 V |
| model | release_us 3.647 us, agreement_mv 0.39 mV |

