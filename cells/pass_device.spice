* ----------------------------------------------------------------------------
* pass_device.spice    pass transistor, compensation and start-up drive
* ----------------------------------------------------------------------------

.subckt pass_device VRECT PGATE VOUT EN PG NBIAS DN UP ASSIST BEN ACT_N VSS

* ----------------------------------------------------------------------------
* Pass transistor
* ----------------------------------------------------------------------------

* W/L 100, four fingers of 12.5 um
XMPA  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPB  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPC  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMPD  VOUT  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58

* enable pull-up
XMEN  PGATE EN    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output discharge while EN is low, so that a later rise of EN starts from an
* empty output as at power-up. Its current was not simulated on its own.
XMDIS VOUT  EN_N  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Lead-lag compensation to VRECT
* ----------------------------------------------------------------------------

* 4 x 15 squares, 120 kOhm, zero near 44 kHz with Cc
XRC1  PGATE RC1   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6
XRC2  RC1   RC2   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6
XRC3  RC2   RC3   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6
XRC4  RC3   CC    VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=9.6

* 30 pF, stacked pair
XCC1  CC    VRECT             sky130_fd_pr__cap_mim_m3_1   w=86.5 l=86.5
XCC2  VRECT CC                sky130_fd_pr__cap_mim_m3_2   w=86.5 l=86.5

* ----------------------------------------------------------------------------
* Start-up control
* ----------------------------------------------------------------------------

* ACT = EN and not LOW and not READY
XMIP  EN_N  EN    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN  EN_N  EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 NOR1  READY VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP2 NOR2  EN_N  NOR1  VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP3 ACT   LOW   NOR2  VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON1 ACT   READY VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 ACT   EN_N  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON3 ACT   LOW   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP  ACT_N ACT   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN  ACT_N ACT   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGP  PG_N  PG    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN  PG_N  PG    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START = ACT and not PG, TRACK = ACT and PG
XMSP1 STM   ACT_N VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 START PG    STM   VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1 START ACT_N VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2 START PG    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP  START_N START VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN  START_N START VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMTP1 TRM   ACT_N VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP2 TRACK PG_N  TRM   VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN1 TRACK ACT_N VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2 TRACK PG_N  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tracking timer
* ----------------------------------------------------------------------------

* TIMER is held at the rail until PG and EN are both high, then one bias
* unit discharges 0.15 pF and READY rises at the inverter trip, about 0.8 us
* after PG at 3.3 V. The discharge stops at VSS, so the timer draws nothing
* in regulation.
XMRP1 TIMER PG    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP2 TIMER EN    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN1 TIMER PG    TD1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 TD1   EN    TD2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTB  TD2   NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCT   TIMER VSS               sky130_fd_pr__cap_mim_m3_1   w=8.7  l=8.7   $ 0.15 pF
XMYP  READY TIMER VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMYN  READY TIMER VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Rail hold-off
* ----------------------------------------------------------------------------

* LOW is high while the rail is below the amplifier's need, a mirror
* source-gate voltage plus about 0.4 V. Below it the amplifier tail pulls
* PGATE down with no mirror to oppose it, so XMUV holds the pass transistor
* off and LOW keeps the start-up path idle. The sense pfet is half as wide
* as XMUP, which raises the release enough for the power-good comparator
* too, whose boosted tail needs more rail than the amplifier at ff_hot.
XMUS  SENSE SENSE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB  SENSE NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUP  LOW   SENSE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN  LOW   SENSE VSS   VSS   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Hysteresis. Once LOW has fallen a second native device doubles the pull-
* down, so the bias overshoot after start-up cannot raise LOW again at a
* 2.0 V rail and ss_cold.
XMUH  LOW   SENSE LOWH  VSS   sky130_fd_pr__nfet_05v0_nvt  w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUHS LOWH  LOW_N VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP  LOW_N LOW   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN  LOW_N LOW   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUV  PGATE LOW_N VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Start-up seed and replicas
* ----------------------------------------------------------------------------

* Seed current, about 2 uA, set by NBIAS less a native gate-source drop over
* XRS. The bias overshoots by up to 65 mV while the rail ramps in 1 us, which
* would raise a plain mirror copy sixfold, and here raises it by about 15%.
XMB   SEEDD NBIAS SEEDR VSS   sky130_fd_pr__nfet_05v0_nvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS   SEEDR VSS   VSS         sky130_fd_pr__res_xhigh_po   w=0.69 l=70
XMBS  SEEDP ACT   SEEDD VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU  SEEDP ACT   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The gain is taken in nfets, because the pfet current per micron rises
* steeply below W = 20 um and a wide-to-narrow pfet ratio is not kept.
XMG1  SEEDP SEEDP VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2  SINK  SEEDP VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK1  SINK  SINK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKD  SINK  ACT_N VSS VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PGATE side, 24 uA into a 1/7.7 replica, about 0.18 mA in the pass
* transistor. Less current slows the start at 2.0 V and ss_cold past 3 us,
* more lets VOUT run further past power good at 5.0 V. 24 uA rather than 12
* keeps the level while Rc still carries the Cc node's pre-charge current.
XMKA  REPA  SINK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMRA  REPA  REPA  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58

* Cc side, 120 uA into a 1/0.83 replica, about 0.1 mA in the pass
* transistor, the 12 kOhm load at 1.2 V. The 120 uA pre-charges Cc within
* about 0.3 us.
XMKB  REPB  SINK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMRB  REPB  REPB  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* While START is high PGATE is held at the fast replica and the Cc node at
* the slow one, so the start-up current is set by the replicas alone. The
* amplifier, which pulls PGATE down at full tail until FB reaches VREF, is
* kept out of this phase.
XMHN  PGATE START REPA  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP  PGATE START_N REPA VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN  CC    START REPB  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP  CC    START_N REPB VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Tracking follower
* ----------------------------------------------------------------------------

* While TRACK is high a unity-gain follower drives the Cc node towards
* PGATE. The amplifier then sees Cc divided by about the follower's gm
* times Rc, so it settles VOUT within about 0.5 us, and the Cc node is left
* at the gate voltage of the actual load when TRACK ends. A replica level
* left on Cc would instead decay through Rc Cc (3.6 us).
XMFT  FS    SINK  FT    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=12   l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 12 uA tail, Cc slews at 0.4 V/us
XMFS  FT    TRACK VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMFA  FD    PGATE FS    VSS   sky130_fd_pr__nfet_05v0_nvt  w=8    l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58    $ native, PGATE sits near 0.7 V at 2.0 V and ss_cold
XMFB  CC    CC    FS    VSS   sky130_fd_pr__nfet_05v0_nvt  w=8    l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF1  FD    FD    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF2  CC    FD    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror off while TRACK is low
XMFE  FD    TRACK VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Slew drive of the Cc node
* ----------------------------------------------------------------------------

* While DN is high about 4 uA discharges the Cc node, so a large undershoot
* moves the compensation at 0.13 V/us on top of the main pair's 0.1 V/us at
* most. Driving the Cc node and not PGATE keeps each switching step small.
* The path is off until tracking has ended (ACT low), because power good
* trips with VOUT still 0.1 V low and rising fast.
XMVD  CC    DN    DSW   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMVE  DSW   ACT_N DSRC  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMVI  DSRC  NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=80   l=2   ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 16 bias units

* DN is held low through start and tracking. FB sits far below VREF until
* power good, and the comparator's nanoamp nodes would take microseconds to
* let DN fall again after that.
XMVH  DN    ACT   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Output sink
* ----------------------------------------------------------------------------

* Pull-down half of the output stage. A 1/5 copy of the pass transistor is
* held against 50 nA, so the deficit appears only once PGATE has passed the
* point where the pass transistor carries about 0.25 uA, well below the
* divider's own draw of 1.3 to 1.7 uA. The margin covers the pass
* transistor's higher current at 5.0 V, where its drain sits far from the
* copy's. The deficit is mirrored up by 160 into a sink
* on VOUT of up to 8 uA, so an overshoot is pulled back by the loop itself,
* and PGATE is parked close to the pass transistor's turn-on rather than at
* the rail. Short mirror gates keep the onset within a few hundred ns at
* these small currents.
XMSS  PSNS  PGATE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMSR  PSNS  NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58    $ 50 nA, a fifth of a bias unit
XMSD  PSNS  PSNS  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=2   ad=0.15 as=0.15 pd=1.58  ps=1.58
XMSM  SNKG  PSNS  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMSG  SNKG  SNKG  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=0.5 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMSK  VOUT  SNKG  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 20 times SNKG

* Overshoot clamp. While UP is high 1 uA more enters SNKG and the sink
* takes about 20 uA, so an overshoot at light load returns within about
* 0.5 us instead of draining through the load.
XMQS  PCL   UP    CSW   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMQR  CSW   NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2   ad=5.8  as=5.8  pd=40.58 ps=40.58    $ 4 bias units
XMQP  PCL   PCL   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMQM  SNKG  PCL   VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Start assist
* ----------------------------------------------------------------------------

* While START is high ASSIST takes the level of AD, a diode fed by a copy of
* the seed like SINK, and it holds that level once START ends at power good.
* After power good VOUT carries a bleed of about 30 uA, and the amplifier a
* tail boost of about 9 uA (error_amp, enabled by BEN), through the
* hand-over, the release and the fade. A light load then
* starts as a 30 uA load does: the overshoot after power good drains at
* about 0.15 V/us, and the amplifier moves PGATE four times as fast at the
* same error. AD rather than SINK feeds the hold, because the hold capacitor
* on SINK delayed the start, and AD stays up until ACT ends, after the
* switch has opened.
XMAS  AD    SEEDP VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58     $ 2 uA, as XMG2
XMAD  AD    AD    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58     $ as XMK1, 1 uA/um
XMLS  ASSIST START AD   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XCL   ASSIST VSS             sky130_fd_pr__cap_mim_m3_1   w=20   l=20                                      $ 0.8 pF hold
XMLB  VOUT  ASSIST BLD  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=30   l=1   ad=8.7  as=8.7  pd=60.58 ps=60.58    $ 30 uA at 1 uA/um
XMLG  BLD   PG    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58     $ no bleed before power good, so the start is not slowed

* Once tracking has ended a leak of about 6 nA lowers ASSIST by about 7 mV/us
* at tt (4 at ss_cold, 11 at ff_hot), so bleed and boost fade by a factor e
* every 4 to 8 us and PGATE can follow with the boosted amplifier.
XMLE  ASSIST ACT_N LEAK VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMLD  LEAK  NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42     $ about 6 nA

* End of the fade. A 1/5 copy of the bleed against about 0.1 uA from the
* hold-off's pfet reference is sized to let CUTN rise near a bleed of
* 0.5 uA, a step that a 1 uA load hardly sees, and CUTN then pulls ASSIST to
* VSS, 24 us (ff_hot) to 62 us (ss_cold) after a 1 us rail ramp. Nothing in
* the assist conducts once ASSIST is at VSS.
XMXP  CUTN  SENSE VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42  ps=1.42     $ about 0.1 uA
XMXN  CUTN  ASSIST VSS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=6    l=1   ad=1.74 as=1.74 pd=12.58 ps=12.58
XMXC  ASSIST CUTN CUTS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMXE  CUTS  ACT_N VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42

* BEN enables the amplifier's boost while power good is high and the rail
* stands a pfet threshold or more above VOUT (HR). On a slow rail ramp power
* good rises with the rail near 1.75 V, where the mirror cannot carry the
* boosted tail, and the amplifier would stall with PGATE low and let VOUT
* run to 1.41 V at ff_hot. The sense pfet has VOUT on its gate, and its pull-
* down conducts only while ASSIST is up, so HR draws nothing in regulation.
XMHD  HR    VOUT  VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58  ps=4.58
XMHA  HR    ASSIST HRS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMHL  HRS   NBIAS VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58     $ 50 nA, a fifth of a bias unit
XMBA  BEN_N PG    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMBB  BEN_N HR    VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMBC  BEN_N PG    BENS  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMBD  BENS  HR    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMBP  BEN   BEN_N VRECT VRECT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMBN  BEN   BEN_N VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42

.ends pass_device
