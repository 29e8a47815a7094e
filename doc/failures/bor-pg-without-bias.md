# PG high without bias

With NBIAS held at VSS the power-good comparator has no tail current, so its output node is pulled up by the mirror and PG went to the full rail even though VOUT was not regulated (scratch testbench, tt, schematic). RESET_N stayed low because the bias detector feeds the reset gate directly, but PG also ends the regulator's start-up pull-down. The last stage of PG is now a NOR of the inverted comparator output and the restored bias detector, so PG stays low whenever NBIAS is absent.
