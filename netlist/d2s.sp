* ============================================================================
*  d2s.sp : differential to CMOS clock converter
* ============================================================================
.subckt d2s inp inn out vdd vss
* input stage
Nt   tail  vdd  vss   vss  nmos_lvt  l=21n  nfin=6  asej=5.508e-15  adej=5.508e-15  psej=2.3e-07   pdej=2.3e-07   $ triode tail, 1.5x the pair: keeps the tail node low
N1   x     inp  tail  vss  nmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ input pair: gm for a 0.3 V input swing at 11.5 GHz, small load on the ring
N2   y     inn  tail  vss  nmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ input pair, matched to N1
Np1  x     x    vdd   vdd  pmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ mirror diode, as wide as the pair: its pole well above 20 GHz
Np2  y     x    vdd   vdd  pmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ mirror output, equal to the diode: symmetric swing at y
* restoring inverters
Ni1p  z    y  vdd  vdd  pmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ first inverter pull-up, 3 of 7 fins: threshold at mid-swing of y
Ni1n  z    y  vss  vss  nmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ first inverter pull-down, stronger: y does not reach 0
Ni2p  out  z  vdd  vdd  pmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ output inverter: drives div2's clock gates or obuf's first stage
Ni2n  out  z  vss  vss  nmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ output inverter pull-down, P/N for equal edges
* wire loads
Ctail  tail  vss  {cwire}
Cx     x     vss  {cwire}
Cy     y     vss  {cwire}
Cz     z     vss  {cwire}
Cout   out   vss  {cwire}
.ends d2s
