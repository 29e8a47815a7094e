# oletagsupply

oletagsupply is the power front end of a battery-free sensor patch on SKY130. It turns a 915 MHz reader field into a rectified rail (VRECT) on a 200 pF storage capacitor, a trimmed 1.2 V rail (VOUT) on a 200 pF output capacitor, and a reset (RESET_N) that is released only when the rail can carry the load. Every transistor is a 5 V device of the g5v0d10v5 family, resistors are res_xhigh_po and capacitors the kit's MIM devices. The chain holds no logic, and trim and enable are static pins.

## 1. Block diagram

The chain is built from the leaf cells below, connected by the parents `cells/ldo.spice` and `cells/tag_supply.spice`.

```
 RFP, RFN --> rectifier --+-- VRECT (C_store 200 pF) --+--> limiter
                          |                            +--> bias ------ NBIAS ----+
                          |                            |                          |
 VREF ------------------> error_amp --PGATE--> pass_device --> VOUT (C_out 200 pF) |
                            ^ FB                 ^ EN, PG      |                  |
                            +---- divider <------+-------------+                  |
                                  TRIM[3:0]       FB_PG ---> bor <----------------+
                                                              |
                                                              +--> RESET_N (on VOUT), PG
```

## 2. Results

RESULTS_TABLE

## 3. Set-up

The project needs ngspice 45, Python 3.11 with pytest, GNU make and the sign-off command `signoff` on the PATH, with the SKY130 kit under `$PDK_ROOT`. Install the Python test package and run the whole check with:

```
python3 -m pip install pytest
make test
```

`make chain` runs the whole chain at tt and prints its figures, and `make sweeps` runs the trim-code, load and rail sweeps at tt and writes them to `runs/`.

## 4. Sign-off

`signoff` is a tool that this project needs and does not contain. `make test` runs the Python tests and then `signoff run signoff/oletagsupply.toml`, which simulates every testbench at the three corners of the specification and judges each row. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only rows that are listed in `signoff/pending`, with their best figures and what was tried, and that list also holds every part of the specification that is not built yet.
