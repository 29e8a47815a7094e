amp_offset testbench: input offset of the error amplifier in a closed loop

.include $ROOT/cells/error_amp.spice

* rail, reference and bias unit at 0.25 uA, so a 3 uA tail
Vrail  vrect 0 {vdd}
Vref   refsrc 0 {vref}
Rref   refsrc vref 10k
Ibias  vrect nbias 0.25u
XMB    nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* follower through a pass pfet like the regulator's, FB tied to VOUT, 10 uA
XMP    vout pgate vrect vrect sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
Iload  vout 0 10u

Xamp   vrect vref vout pgate nbias dn up 0 0 vrect 0 error_amp

.control
op
let offset = (v(vout) - v(vref)) * 1000
let gate = v(pgate)
echo "offset_mv = $&offset"
echo "pgate_v = $&gate"
.endc

.end
