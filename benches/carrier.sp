carrier testbench: carrier off for 12.5 us at 10 uA and back on

.include $ROOT/benches/rf_drive.spice
.include $ROOT/cells/ldo.spice
.include $ROOT/cells/tag_supply.spice

* ----------------------------------------------------------------------------
* Keyed field, reference and tie-offs
* ----------------------------------------------------------------------------

* carrier cut in 20 ns at 1 us, back at 13.5 us; the stops and measures in
* the control block repeat both times, because it sees no parameters
.param toff = 1u
.param ton  = 13.5u
Venv   env 0 pwl(0 1 {toff} 1 {toff + 20n} 0 {ton} 0 {ton + 20n} 1)
Xrf    rfp rfn env rf_drive_keyed
Vref   refsrc 0 {vref}
Rref   refsrc vref 10k
Rt3    vrect trim3 10k
Rt2    trim2 0 10k
Rt1    trim1 0 10k
Rt0    trim0 0 10k
Ren    vrect en 10k
Rload  vout 0 120k

X1 rfp rfn vrect vout vref trim3 trim2 trim1 trim0 en reset_n 0 tag_supply

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------

.ic v(vrect)=4.5 v(x1.xrect.mid)=2.25
.nodeset v(vout)=1.2 v(reset_n)=1.2 v(x1.pg)=4.5
+ v(x1.xldo.fb)=0.6 v(x1.fb_pg)=0.66 v(x1.xldo.pgate)=3.4 v(x1.xldo.xpass.cc)=3.4
+ v(x1.xldo.xdiv.u093)=0.558 v(x1.xldo.xdiv.u100)=0.600
+ v(x1.xldo.xpass.low)=0 v(x1.xldo.xpass.low_n)=4.5 v(x1.xldo.xpass.act)=0 v(x1.xldo.act_n)=4.5
+ v(x1.xldo.xpass.start)=0 v(x1.xldo.xpass.start_n)=4.5 v(x1.xldo.xpass.track)=0
+ v(x1.xldo.xpass.timer)=0 v(x1.xldo.xpass.ready)=4.5
+ v(x1.xldo.assist)=0 v(x1.xldo.ben)=4.5 v(x1.xldo.xpass.hr)=4.5 v(x1.xldo.xpass.cutn)=4.5 v(x1.xldo.xpass.ad)=0
+ v(x1.xldo.up)=0 v(x1.xldo.dn)=0 v(x1.xldo.xamp.cmpd)=4.5
+ v(x1.xbor.railok)=4.5 v(x1.xbor.biasok)=4.5 v(x1.xbor.rtim)=0 v(x1.xbor.pgd)=4.5 v(x1.xbor.notok)=0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.param tstop = 15.5u
.save v(vout) v(reset_n) v(vrect) v(x1.pg)
.options trtol=14
.tran 100p {tstop}

.control
* The poly resistors admit false operating points (VOUT at -0.95 V at ss_cold)
* that node sets on the divider string do not move, so the start is probed
* with a short run and solved again with other settings until it regulates.
* At ff_hot a start without Newton's first pass (noopiter) went through
* failed gmin stepping into VOUT at 5.6 V; Newton from the node sets with
* gmin at 1e-12 solves every corner.
set plausible = 0
foreach setting gmin=1e-12 noopiter gmin=1e-14 gmin=1e-15 klu
  if $plausible = 0
    option $setting
    tran 100p 0.1n
    let vout_probe = v(vout)[0]
    let pg_probe   = v(x1.pg)[0]
    let rail_probe = v(vrect)[0]
    echo "start with $setting: VOUT $&vout_probe V, PG $&pg_probe V, VRECT $&rail_probe V"
    let plausible = (vout_probe gt 1.1) & (vout_probe lt 1.3) & (pg_probe gt 0.5*rail_probe)
    set plausible = $&plausible
  end
end

* The .tran line gives no maximum step, so ngspice limits the step to the
* 100 ps print step. With nostepsizelimit set, a resumed run takes tstop/50
* instead, and the truncation error sets the step from 1.1 to 13.4 us, where
* the carrier is off. .options interp is left out because it breaks the stops.
stop when time=1.1u
stop when time=13.4u
run
set nostepsizelimit
resume
unset nostepsizelimit
resume
rusage time totiter traniter tranpoints accept rejected

* start state, then RESET_N and VOUT from the cut to the end
let vout_start = v(vout)[0]
let pg_start   = v(x1.pg)[0]
let rail_start = v(vrect)[0]
echo "start: VOUT $&vout_start V, PG $&pg_start V, VRECT $&rail_start V"
if (vout_start gt 1.1) & (vout_start lt 1.3) & (pg_start gt 0.5*rail_start)
  meas tran reset_min_v min v(reset_n) from=1u to=15.5u
  meas tran vout_min_v  min v(vout)    from=1u to=15.5u
  meas tran vout_max_v  max v(vout)    from=1u to=15.5u
else
  echo "start not in regulation, no figure"
end
.endc

.end
