* ============================================================================
*  pfd.sp : tristate phase-frequency detector, NAND reset
* ============================================================================
.subckt pfd ref fb up upb dn dnb en vdd vss
* Static logic throughout, so no node has to hold across a 4 ns reference period
* at 125 C.

* ---- ref flip-flop (qu) ----
* Reset dominates, so a reset while clk = 1 leaves q = 0 until clk falls and rises again.
* clock inverter
Nuip  uckb  ref  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ local inverter, one gate load
Nuin  uckb  ref  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ local inverter
* master arm, sb = NAND(clkb, rb)
Nuap1  usb   uckb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND2 pull-up
Nuap2  usb   rb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND2 pull-up
Nuan1  usb   uckb  usa1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08  $ NAND2 pull-down
Nuan2  usa1  rb    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08  $ NAND2 pull-down
* master latch
Nump1  um    usb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ latch NAND pull-up
Nump2  um    umb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ latch NAND pull-up
Numn1  um    usb  uma1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08  $ latch NAND pull-down
Numn2  uma1  umb  vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08  $ latch NAND pull-down
Nubp1  umb   um   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ latch NAND pull-up
Nubp2  umb   rb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ latch NAND pull-up, reset forces mb = 1
Nubn1  umb   um   umb1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08  $ latch NAND pull-down
Nubn2  umb1  rb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08  $ latch NAND pull-down
* slave set, ssb = NAND3(clk, m, rb)
Nusp1  ussb  ref  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND3 pull-up
Nusp2  ussb  um   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND3 pull-up
Nusp3  ussb  rb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND3 pull-up
Nusn1  ussb  ref  uss1  vss  nmos_lvt  nfin=3  l=21n  asej=1.377e-15  adej=2.754e-15  psej=3.4e-08   pdej=1.49e-07  $ NAND3 stack, clk on top (last to arrive, fastest)
Nusn2  uss1  um   uss2  vss  nmos_lvt  nfin=3  l=21n  asej=1.377e-15  adej=1.377e-15  psej=3.4e-08   pdej=3.4e-08   $ NAND3 stack, three high for one-inverter drive
Nusn3  uss2  rb   vss   vss  nmos_lvt  nfin=3  l=21n  asej=2.754e-15  adej=1.377e-15  psej=1.49e-07  pdej=3.4e-08   $ NAND3 stack
* slave latch
Nuqp1  qu    ussb  vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ set path: q rises through this device (timing path)
Nuqp2  qu    uqb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ latch pull-up
Nuqn1  qu    ussb  uqa1  vss  nmos_lvt  nfin=2  l=21n  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ latch pull-down
Nuqn2  uqa1  uqb   vss   vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ latch pull-down, the reset path pulls q low here
Nuwp1  uqb   qu    vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ reset path: qb rises when rb falls
Nuwp2  uqb   rb    vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ reset path: rb = 0 forces qb = 1
Nuwn1  uqb   qu    uqw1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ latch pull-down
Nuwn2  uqw1  rb    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ latch pull-down
Cwu1   uckb  vss  {wires*cwire}
Cwu2   usb   vss  {wires*cwire}
Cwu3   usa1  vss  {wires*cwire}
Cwu4   um    vss  {wires*cwire}
Cwu5   uma1  vss  {wires*cwire}
Cwu6   umb   vss  {wires*cwire}
Cwu7   umb1  vss  {wires*cwire}
Cwu8   ussb  vss  {wires*cwire}
Cwu9   uss1  vss  {wires*cwire}
Cwu10  uss2  vss  {wires*cwire}
Cwu11  uqa1  vss  {wires*cwire}
Cwu12  uqb   vss  {wires*cwire}
Cwu13  uqw1  vss  {wires*cwire}

* ---- fb flip-flop (qd) ----
Ndip   dckb  fb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ local inverter, one gate load
Ndin   dckb  fb    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ local inverter
Ndap1  dsb   dckb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND2 pull-up
Ndap2  dsb   rb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND2 pull-up
Ndan1  dsb   dckb  dsa1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ NAND2 pull-down
Ndan2  dsa1  rb    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ NAND2 pull-down
Ndmp1  dm    dsb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ latch NAND pull-up
Ndmp2  dm    dmb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ latch NAND pull-up
Ndmn1  dm    dsb   dma1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ latch NAND pull-down
Ndmn2  dma1  dmb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ latch NAND pull-down
Ndbp1  dmb   dm    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ latch NAND pull-up
Ndbp2  dmb   rb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ latch NAND pull-up, reset forces mb = 1
Ndbn1  dmb   dm    dmb1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ latch NAND pull-down
Ndbn2  dmb1  rb    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ latch NAND pull-down
Ndsp1  dssb  fb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND3 pull-up
Ndsp2  dssb  dm    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND3 pull-up
Ndsp3  dssb  rb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ NAND3 pull-up
Ndsn1  dssb  fb    dss1  vss  nmos_lvt  nfin=3  l=21n  asej=1.377e-15  adej=2.754e-15  psej=3.4e-08   pdej=1.49e-07  $ NAND3 stack, clk on top (last to arrive, fastest)
Ndsn2  dss1  dm    dss2  vss  nmos_lvt  nfin=3  l=21n  asej=1.377e-15  adej=1.377e-15  psej=3.4e-08   pdej=3.4e-08   $ NAND3 stack, three high for one-inverter drive
Ndsn3  dss2  rb    vss   vss  nmos_lvt  nfin=3  l=21n  asej=2.754e-15  adej=1.377e-15  psej=1.49e-07  pdej=3.4e-08   $ NAND3 stack
Ndqp1  qd    dssb  vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ set path: q rises through this device (timing path)
Ndqp2  qd    dqb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ latch pull-up
Ndqn1  qd    dssb  dqa1  vss  nmos_lvt  nfin=2  l=21n  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ latch pull-down
Ndqn2  dqa1  dqb   vss   vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ latch pull-down, the reset path pulls q low here
Ndwp1  dqb   qd    vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ reset path: qb rises when rb falls
Ndwp2  dqb   rb    vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ reset path: rb = 0 forces qb = 1
Ndwn1  dqb   qd    dqw1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16   adej=9.18e-16   psej=3.4e-08   pdej=9.5e-08   $ latch pull-down
Ndwn2  dqw1  rb    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=4.59e-16   psej=9.5e-08   pdej=3.4e-08   $ latch pull-down
Cwd1   dckb  vss  {wires*cwire}
Cwd2   dsb   vss  {wires*cwire}
Cwd3   dsa1  vss  {wires*cwire}
Cwd4   dm    vss  {wires*cwire}
Cwd5   dma1  vss  {wires*cwire}
Cwd6   dmb   vss  {wires*cwire}
Cwd7   dmb1  vss  {wires*cwire}
Cwd8   dssb  vss  {wires*cwire}
Cwd9   dss1  vss  {wires*cwire}
Cwd10  dss2  vss  {wires*cwire}
Cwd11  dqa1  vss  {wires*cwire}
Cwd12  dqb   vss  {wires*cwire}
Cwd13  dqw1  vss  {wires*cwire}

* ---- reset ----
Nrp1  rst  qu  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ NAND2 pull-up, as strong as the pull-down pair
Nrp2  rst  qd  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ NAND2 pull-up
Nrn1  rst  qu  rs1  vss  nmos_lvt  nfin=2  l=21n  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ NAND2 series pull-down, the q_up input
Nrn2  rs1  qd  vss  vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ NAND2 series pull-down, the q_dn input
* The delay keeps up and dn on long enough for the pump to reach full current.
Ndp1  rd1  rst  vdd  vdd  pmos_lvt  nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ delay inverter, long gate for delay per stage
Ndn1  rd1  rst  vss  vss  nmos_lvt  nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ delay inverter
Ndp2  rd2  rd1  vdd  vdd  pmos_lvt  nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ delay inverter
Ndn2  rd2  rd1  vss  vss  nmos_lvt  nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ delay inverter
Ndp3  rd3  rd2  vdd  vdd  pmos_lvt  nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ delay inverter
Ndn3  rd3  rd2  vss  vss  nmos_lvt  nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ delay inverter
Ndp4  rb   rd3  rbp  vdd  pmos_lvt  nfin=3  l=21n  asej=1.377e-15  adej=2.754e-15  psej=3.4e-08   pdej=1.49e-07  $ drives both flip-flops' reset inputs (10 gates), under the enable device Nep4
Ndn4  rb   rd3  vss  vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ drives the reset fan-out

* ---- up and upb drivers ----
* upb passes an always-on transmission gate and one inverter, so its edges line up
* with those of up's two inverters.
Nouop1  ouo1  qu    vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ first stage, light load on q
Nouon1  ouo1  qu    ouc1  vss  nmos_lvt  nfin=2  l=21n  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ first stage, NAND with ucb: two fins a side keep the single inverter's drive
Nouonc  ouc1  ucb   vss   vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ opens when the slip stop is set
Nouopc  ouo1  ucb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds up low while the slip stop is set
Nouop2  up    ouo1  vdd   vdd  pmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ drives the pump's switch gates and dummies
Nouon2  up    ouo1  vss   vss  nmos_lvt  nfin=3  l=21n  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ drives the pump's switch gates and dummies
Noutn   ouo2  ucb   qu    vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ on but for a slip stop, delay equal to the first stage
Noutp   ouo2  uc    qu    vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ on but for a slip stop, passes the high level
Nouoc   ouo2  uc    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds upb high while the slip stop is set
Nouop3  upb   ouo2  vdd   vdd  pmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ drives the pump's switch gates and dummies
Nouon3  upb   ouo2  vss   vss  nmos_lvt  nfin=3  l=21n  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ drives the pump's switch gates and dummies
Cwou1  ouo1  vss  {wires*cwire}
Cwou2  ouo2  vss  {wires*cwire}
Cwou3  ouc1  vss  {wires*cwire}

* ---- dn and dnb drivers ----
Nodop1  odo1  qd    vdd   vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ first stage, light load on q
Nodon1  odo1  qd    odc1  vss  nmos_lvt  nfin=2  l=21n  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ first stage, NAND with dcb
Nodonc  odc1  dcb   vss   vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ opens when the slip stop is set
Nodopc  odo1  dcb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds dn low while the slip stop is set
Nodop2  dn    odo1  vdd   vdd  pmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ drives the pump's switch gates and dummies
Nodon2  dn    odo1  vss   vss  nmos_lvt  nfin=3  l=21n  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ drives the pump's switch gates and dummies
Nodtn   odo2  dcb   qd    vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ on but for a slip stop
Nodtp   odo2  dc    qd    vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ on but for a slip stop
Nodoc   odo2  dc    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds dnb high while the slip stop is set
Nodop3  dnb   odo2  vdd   vdd  pmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ drives the pump's switch gates and dummies
Nodon3  dnb   odo2  vss   vss  nmos_lvt  nfin=3  l=21n  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ drives the pump's switch gates and dummies
Cwod1  odo1  vss  {wires*cwire}
Cwod2  odo2  vss  {wires*cwire}
Cwod3  odc1  vss  {wires*cwire}
Cw1    rst   vss  {wires*cwire}
Cw2    rs1   vss  {wires*cwire}
Cw3    rd1   vss  {wires*cwire}
Cw4    rd2   vss  {wires*cwire}
Cw5    rd3   vss  {wires*cwire}
Cw13   rbp   vss  {wires*cwire}
Cw14   enb   vss  {wires*cwire}
Cw6    rb    vss  {wires*cwire}
Cw7    qu    vss  {wires*cwire}
Cw8    qd    vss  {wires*cwire}
Cw9    up    vss  {wires*cwire}
Cw10   upb   vss  {wires*cwire}
Cw11   dn    vss  {wires*cwire}
Cw12   dnb   vss  {wires*cwire}

* ---- slip stops ----
* A live reference resets dn within one reference period of its rise, so dn still high
* at the next fb edge means a cycle slip or a lost reference. A flip-flop clocked by fb,
* armed while qd is high and cleared while it is low, then holds the DN drivers off
* until the next reset, so a lost reference drains C1 for one fb period rather than
* until the logic stops the pump. In a slip the stop lasts only until the late reference
* edge. A reference that stops low is caught sooner: dn still high when fb falls, with
* ref low both then and at fb's rise, means no reference edge in fb's high half, which a
* live reference at 50% duty always gives. The stop then sets at fb's fall, half an fb
* period after the lost comparison. With fb's duty under 50% a live reference can
* set it for at most the difference, until its late rising edge. The ref side mirrors
* both for up and keeps the two inputs' loads equal. Clearing from q rather than rb
* leaves the reset path's timing as it was, and q low at the operating point leaves the
* stops clear.
* ref side (uc)
Nsubp1  ukqb   qu     vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ buffer: qu sees one small gate
Nsubn1  ukqb   qu     vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsubp2  ukq    ukqb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsubn2  ukq    ukqb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsukp1  uksb   uckb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND(clkb, q): the master sets while the clock is low and q high
Nsukp2  uksb   ukq    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsukn1  uksb   uckb   uks1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsukn2  uks1   ukq    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsulp1  ukm    uksb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ master latch, cleared while q is low
Nsulp2  ukm    ukmb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuln1  ukm    uksb   ukl1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsuln2  ukl1   ukmb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsump1  ukmb   ukm    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsump2  ukmb   ukq    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsumn1  ukmb   ukm    ukl2  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsumn2  ukl2   ukq    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsunp1  ukssb  ref    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND(clk, master): the slave sets on the next clock edge
Nsunp2  ukssb  ukm    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsunn1  ukssb  ref    ukt1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsunn2  ukt1   ukm    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsuop1  uc     ukssb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ slave latch, cleared while q is low: uc is the stop, ucb its complement
Nsuop2  uc     ucb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuop3  uc     uhsb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ set by the half-period stop
Nsuon1  uc     ukssb  uko1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsuon2  uko1   ucb    uko3  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=4.59e-16  psej=3.4e-08  pdej=3.4e-08
Nsuon3  uko3   uhsb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsuqp1  ucb    uc     vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuqp2  ucb    ukq    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuqn1  ucb    uc     uko2  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsuqn2  uko2   ukq    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Cwuk1   ukqb   vss  {wires*cwire}
Cwuk2   ukq    vss  {wires*cwire}
Cwuk3   uksb   vss  {wires*cwire}
Cwuk4   uks1   vss  {wires*cwire}
Cwuk5   ukm    vss  {wires*cwire}
Cwuk6   ukl1   vss  {wires*cwire}
Cwuk7   ukmb   vss  {wires*cwire}
Cwuk8   ukl2   vss  {wires*cwire}
Cwuk9   ukssb  vss  {wires*cwire}
Cwuk10  ukt1   vss  {wires*cwire}
Cwuk11  uc     vss  {wires*cwire}
Cwuk12  uko1   vss  {wires*cwire}
Cwuk13  ucb    vss  {wires*cwire}
Cwuk14  uko2   vss  {wires*cwire}
* ref side, half-period stop
Nsuh1n  uhm   uckb  fb    vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ fb sampled on ref's rise: master pass gate, open while ref is low
Nsuh1p  uhm   ref   fb    vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh2p  uhmb  uhm   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh2n  uhmb  uhm   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh3p  uhmf  uhmb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh3n  uhmf  uhmb  vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh4n  uhm   ref   uhmf  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ master keeper
Nsuh4p  uhm   uckb  uhmf  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh5n  uhs   ref   uhmb  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ slave pass gate: uhs is high when fb was low at the rise
Nsuh5p  uhs   uckb  uhmb  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh6p  uhsi  uhs   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh6n  uhsi  uhs   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh7p  uhsf  uhsi  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh7n  uhsf  uhsi  vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsuh8n  uhs   uckb  uhsf  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ slave keeper
Nsuh8p  uhs   ref   uhsf  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsug1p  uhsb  uckb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND4: ref low, q high, fb low at the rise and low now
Nsug2p  uhsb  ukq   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsug3p  uhsb  uhs   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsug4p  uhsb  dckb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsug1n  uhsb  uckb  uhg1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsug2n  uhg1  ukq   uhg2  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=4.59e-16  psej=3.4e-08  pdej=3.4e-08
Nsug3n  uhg2  uhs   uhg3  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=4.59e-16  psej=3.4e-08  pdej=3.4e-08
Nsug4n  uhg3  dckb  vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Cwuh1   uhm   vss  {wires*cwire}
Cwuh2   uhmb  vss  {wires*cwire}
Cwuh3   uhmf  vss  {wires*cwire}
Cwuh4   uhs   vss  {wires*cwire}
Cwuh5   uhsi  vss  {wires*cwire}
Cwuh6   uhsf  vss  {wires*cwire}
Cwuh7   uhsb  vss  {wires*cwire}
Cwuh8   uhg1  vss  {wires*cwire}
Cwuh9   uhg2  vss  {wires*cwire}
Cwuh10  uhg3  vss  {wires*cwire}
Cwuh11  uko3  vss  {wires*cwire}
* fb side (dc)
Nsdbp1  dkqb   qd     vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ buffer: qd sees one small gate
Nsdbn1  dkqb   qd     vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdbp2  dkq    dkqb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdbn2  dkq    dkqb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdkp1  dksb   dckb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND(clkb, q): the master sets while the clock is low and q high
Nsdkp2  dksb   dkq    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdkn1  dksb   dckb   dks1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsdkn2  dks1   dkq    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsdlp1  dkm    dksb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ master latch, cleared while q is low
Nsdlp2  dkm    dkmb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdln1  dkm    dksb   dkl1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsdln2  dkl1   dkmb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsdmp1  dkmb   dkm    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdmp2  dkmb   dkq    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdmn1  dkmb   dkm    dkl2  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsdmn2  dkl2   dkq    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsdnp1  dkssb  fb     vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND(clk, master): the slave sets on the next clock edge
Nsdnp2  dkssb  dkm    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdnn1  dkssb  fb     dkt1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsdnn2  dkt1   dkm    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsdop1  dc     dkssb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ slave latch, cleared while q is low: dc is the stop, dcb its complement
Nsdop2  dc     dcb    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdop3  dc     dhsb   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ set by the half-period stop
Nsdon1  dc     dkssb  dko1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsdon2  dko1   dcb    dko3  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=4.59e-16  psej=3.4e-08  pdej=3.4e-08
Nsdon3  dko3   dhsb   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Nsdqp1  dcb    dc     vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdqp2  dcb    dkq    vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdqn1  dcb    dc     dko2  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsdqn2  dko2   dkq    vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Cwdk1   dkqb   vss  {wires*cwire}
Cwdk2   dkq    vss  {wires*cwire}
Cwdk3   dksb   vss  {wires*cwire}
Cwdk4   dks1   vss  {wires*cwire}
Cwdk5   dkm    vss  {wires*cwire}
Cwdk6   dkl1   vss  {wires*cwire}
Cwdk7   dkmb   vss  {wires*cwire}
Cwdk8   dkl2   vss  {wires*cwire}
Cwdk9   dkssb  vss  {wires*cwire}
Cwdk10  dkt1   vss  {wires*cwire}
Cwdk11  dc     vss  {wires*cwire}
Cwdk12  dko1   vss  {wires*cwire}
Cwdk13  dcb    vss  {wires*cwire}
Cwdk14  dko2   vss  {wires*cwire}
* fb side, half-period stop
Nsdh1n  dhm   dckb  ref   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ ref sampled on fb's rise: master pass gate, open while fb is low
Nsdh1p  dhm   fb    ref   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh2p  dhmb  dhm   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh2n  dhmb  dhm   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh3p  dhmf  dhmb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh3n  dhmf  dhmb  vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh4n  dhm   fb    dhmf  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ master keeper
Nsdh4p  dhm   dckb  dhmf  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh5n  dhs   fb    dhmb  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ slave pass gate: dhs is high when ref was low at the rise
Nsdh5p  dhs   dckb  dhmb  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh6p  dhsi  dhs   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh6n  dhsi  dhs   vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh7p  dhsf  dhsi  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh7n  dhsf  dhsi  vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdh8n  dhs   dckb  dhsf  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ slave keeper
Nsdh8p  dhs   fb    dhsf  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdg1p  dhsb  dckb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ NAND4: fb low, q high, ref low at the rise and low now
Nsdg2p  dhsb  dkq   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdg3p  dhsb  dhs   vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdg4p  dhsb  uckb  vdd   vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08
Nsdg1n  dhsb  dckb  dhg1  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=9.18e-16  psej=3.4e-08  pdej=9.5e-08
Nsdg2n  dhg1  dkq   dhg2  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=4.59e-16  psej=3.4e-08  pdej=3.4e-08
Nsdg3n  dhg2  dhs   dhg3  vss  nmos_lvt  nfin=1  l=21n  asej=4.59e-16  adej=4.59e-16  psej=3.4e-08  pdej=3.4e-08
Nsdg4n  dhg3  uckb  vss   vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08
Cwdh1   dhm   vss  {wires*cwire}
Cwdh2   dhmb  vss  {wires*cwire}
Cwdh3   dhmf  vss  {wires*cwire}
Cwdh4   dhs   vss  {wires*cwire}
Cwdh5   dhsi  vss  {wires*cwire}
Cwdh6   dhsf  vss  {wires*cwire}
Cwdh7   dhsb  vss  {wires*cwire}
Cwdh8   dhg1  vss  {wires*cwire}
Cwdh9   dhg2  vss  {wires*cwire}
Cwdh10  dhg3  vss  {wires*cwire}
Cwdh11  dko3  vss  {wires*cwire}

* ---- enable ----
* The reset chain's last stage is a NOR of rd3 and enb, so en = 0 holds rb low and both
* flip-flops reset. Its enable devices act on rb's rising edge, which ends a reset, and
* add one small drain to rb's falling edge, so the reset pulse and the up/dn match keep
* their timing.
Neip  enb  en   vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08  pdej=9.5e-08  $ enable inverter, static
Nein  enb  en   vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08  pdej=9.5e-08  $ enable inverter, static
Nep4  rbp  enb  vdd  vdd  pmos_lvt  nfin=6  l=21n  asej=5.508e-15  adej=2.754e-15  psej=2.3e-07  pdej=3.4e-08  $ in series with Ndp4, twice as wide, so the release edge slows little
Nen4  rb   enb  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08  pdej=9.5e-08  $ holds rb low while en = 0; one fin loads rb's falling edge little
.ends pfd
