gap testbench: 1 us field gap at 50 uA from a 2.5 V rail
* ----------------------------------------------------------------------------
* gap.sp    reset hold through a 1 us field gap
* ----------------------------------------------------------------------------

.include $ROOT/benches/rf_drive.spice
.include $ROOT/cells/ldo.spice
.include $ROOT/cells/tag_supply.spice

* ----------------------------------------------------------------------------
* Field, reference and tie-offs
* ----------------------------------------------------------------------------

* field returns after 1 us
Xrf    rfp rfn rf_drive delay=1u
Vref   refsrc 0 {vref}
Rref   refsrc vref 10k
Rt3    vrect trim3 10k
Rt2    trim2 0 10k
Rt1    trim1 0 10k
Rt0    trim0 0 10k
Ren    vrect en 10k
Rload  vout 0 24k

X1 rfp rfn vrect vout vref trim3 trim2 trim1 trim0 en reset_n 0 tag_supply

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------

* Only the storage capacitor is precharged. VOUT is left free, because an
* initial condition on it makes the pass transistor carry more than the load
* and VOUT runs up by more than 100 mV in the gap. The node sets lead the
* operating point to regulation with power good high, and it is checked below.
.ic v(vrect)=2.5
.nodeset v(vout)=1.2 v(reset_n)=1.2 v(x1.pg)=2.5
+ v(x1.xldo.fb)=0.6 v(x1.fb_pg)=0.66 v(x1.xldo.pgate)=1.5 v(x1.xldo.xpass.cc)=1.5
+ v(x1.xldo.xdiv.u093)=0.558 v(x1.xldo.xdiv.u100)=0.600
+ v(x1.xldo.xpass.low)=0 v(x1.xldo.xpass.low_n)=2.5 v(x1.xldo.xpass.act)=0 v(x1.xldo.act_n)=2.5
+ v(x1.xldo.xpass.start)=0 v(x1.xldo.xpass.start_n)=2.5 v(x1.xldo.xpass.track)=0
+ v(x1.xldo.xpass.timer)=0 v(x1.xldo.xpass.ready)=2.5
+ v(x1.xldo.assist)=0 v(x1.xldo.ben)=2.5 v(x1.xldo.xpass.hr)=2.5 v(x1.xldo.xpass.cutn)=2.5 v(x1.xldo.xpass.ad)=0
+ v(x1.xldo.up)=0 v(x1.xldo.dn)=0 v(x1.xldo.xamp.cmpd)=2.5
+ v(x1.xbor.railok)=2.5 v(x1.xbor.biasok)=2.5 v(x1.xbor.rtim)=0 v(x1.xbor.pgd)=2.5 v(x1.xbor.notok)=0

* The first Newton attempt fails here and can overflow the voltage term of a
* poly resistor body, which prints an error and voids the run, so the
* operating point goes straight to gmin stepping.
.options noopiter

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The rail's rise on the field's return pulls VOUT down for about 1.5 us
* at ss_cold, so the run goes on 2 us past the return to cover the recovery.
.param tstop = 3u
.save v(vout) v(reset_n) v(vrect) v(x1.pg)
.options interp
.tran 0.25n {tstop} 0 50p

.control
set wr_singlescale
set wr_vecnames
run

* start state
let vout_start = v(vout)[0]
let pg_start   = v(x1.pg)[0]
let rail_start = v(vrect)[0]
echo "start: VOUT $&vout_start V, PG $&pg_start V, VRECT $&rail_start V"
if (vout_start gt 1.1) & (vout_start lt 1.3) & (pg_start gt 0.5*rail_start)
  wrdata gap.txt v(vout) v(reset_n) v(vrect)
else
  echo "start not in regulation, no figure"
end
.endc

.end
