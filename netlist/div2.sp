* ============================================================================
*  div2.sp : TSPC divide-by-2
* ============================================================================
.subckt div2 ck rstb q qb vdd vss
* rstb = 0 holds c at 1 while ck runs. With ck stopped the state is dynamic.
* stage 1: a = ~c while ck is low (precharge-free p-latch)
Np1  a1  c     vdd  vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ data pull-up, 2-stack with the clock device
Np2  a   ck    a1   vdd  pmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ clock pull-up: a rises only while ck low
Nn1  a   c     a2   vss  nmos_lvt  l=21n  nfin=2  asej=9.18e-16   adej=1.836e-15  psej=3.4e-08   pdej=1.22e-07  $ data pull-down
Nnr  a2  rstb  vss  vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=9.18e-16   psej=1.22e-07  pdej=3.4e-08   $ reset cut-off in series, as wide as Nn1: no speed loss
Npr  a   rstb  vdd  vdd  pmos_lvt  l=21n  nfin=1  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ reset pull-up, minimum: idle while rstb = 1
* stage 2: b precharged while ck low, evaluates ~a while ck high
Np3  b   ck  vdd  vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ precharge
Nn2  b   a   b1   vss  nmos_lvt  l=21n  nfin=3  asej=1.377e-15  adej=2.754e-15  psej=3.4e-08   pdej=1.49e-07  $ evaluate, 3 fins: the 2-stack must discharge b in a half period
Nn3  b1  ck  vss  vss  nmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=1.377e-15  psej=1.49e-07  pdej=3.4e-08   $ clocked foot, as Nn2
* stage 3: c = ~b while ck high, held while ck low
Np4  c   b   vdd  vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ output pull-up
Nn4  c   ck  c1   vss  nmos_lvt  l=21n  nfin=3  asej=1.377e-15  adej=2.754e-15  psej=3.4e-08   pdej=1.49e-07  $ clocked pull-down, 3 fins for the 2-stack
Nn5  c1  b   vss  vss  nmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=1.377e-15  psej=1.49e-07  pdej=3.4e-08   $ data pull-down, as Nn4
* outputs: q drives the counter's clock buffer, qb balances c's load
Nq1p  q   c  vdd  vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ q buffer: light load on c, drives cnt's 3-fin clock inverter
Nq1n  q   c  vss  vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ q buffer pull-down
Nq2p  qb  q  vdd  vdd  pmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ qb from q: c sees one inverter only
Nq2n  qb  q  vss  vss  nmos_lvt  l=21n  nfin=2  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ qb pull-down
* wire loads
Ca   a   vss  {cwire}
Ca1  a1  vss  {cwire}
Ca2  a2  vss  {cwire}
Cb   b   vss  {cwire}
Cb1  b1  vss  {cwire}
Cc   c   vss  {cwire}
Cc1  c1  vss  {cwire}
Cq   q   vss  {cwire}
Cqb  qb  vss  {cwire}
.ends div2
