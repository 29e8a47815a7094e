amp_trip testbench: error comparator trips against the regulation point
* ----------------------------------------------------------------------------
* amp_trip.sp    error comparator trips against the regulation point
* ----------------------------------------------------------------------------

.include $ROOT/cells/error_amp.spice

* rail, reference and bias unit at 0.25 uA, so a 3 uA tail
Vrail  vrect  0      {vdd}
Vref   refsrc 0      {vref}
Rref   refsrc vref   10k
Ibias  vrect  nbias  0.25u
XMB    nbias  nbias  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FB swept with PGATE held, so that the pair splits its tail as it does
* while the output slews, at 0.7 V and at 1 V below the rail. The
* regulation point is where PGATE takes no current. Boost off, tracking
* ended.
.param high=0
Vfb    fb     0      0.6
Vpg    pgate  held   0
Bpg    held   0      V = {high} * ({vdd} - 1.0) + (1 - {high}) * 0.7

Xamp   vrect vref fb pgate nbias dn up 0 0 vrect 0 error_amp

.control
foreach level 0 1
  alterparam high = $level
  reset
  dc Vfb 0.54 0.66 0.0002
  let err = (v(fb) - v(vref)) * 1000
  meas dc reg_mv   find err when i(Vpg)=0
  meas dc dn_on_mv find err when v(dn)=0.5 fall=1
  meas dc up_on_mv find err when v(up)=0.5 rise=1
  let dn_margin = reg_mv - dn_on_mv
  let up_margin = up_on_mv - reg_mv
  echo "dn_margin_mv = $&dn_margin"
  echo "up_margin_mv = $&up_margin"
end
.endc

.end
