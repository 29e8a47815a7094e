# Rail passes 5.0 V on field-on from empty

The chain at ss_cold peaked at 5.081 V at 2.82 us and stayed above 5.0 V for about 320 ns, while the limit testbench, which starts from 4.8 V with SENSE settled, read 4.776 V (schematic). The field_on testbench (rectifier, limiter, C_store and 47 kOhm from empty at +7 dBm, 4 us) shows the same case in 44 s of CPU: 5.130 V at ss_cold, 5.009 V at tt and 4.783 V at ff_hot (schematic). SENSE carried the 1.5 pF gate of the 600/1 shunt, charged only by the half microamp of the sense stack, so it stood at 0.83 V when the rail crossed 4.97 V at about 1.3 V/us, against 0.95 V once settled. SENSE now drives a 2/1 copy of the shunt, whose current a 1:10 pfet mirror returns into a 20/1 diode that the shunt mirrors. The current gain from SENSE to the shunt is still 600, so the DC knee hardly moves (1 mA at 4.83 V at ss_cold against 4.80 V, 6.5 uA at 3.7 V at ff_hot against 6.6 uA, DC sweeps of the limiter alone), but the shunt gate is now charged by ten times the copy current. The field_on testbench then peaks at 4.723 V at ss_cold, 4.559 V at tt and 4.376 V at ff_hot, and the rail settles without ringing (schematic).
