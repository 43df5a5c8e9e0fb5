* d2s: the ring's differential swing to a CMOS clock (one of two: divider and obuf)
* status: first cut ready
* The ring's outputs swing from 0-0.11 V below VDD down to the symmetric loads' bias,
* 0.21-0.37 V lower, so the input common mode sits 0.15-0.25 V below VDD: an NMOS pair
* with a PMOS mirror takes it to a single-ended swing, and two inverters restore full
* CMOS levels.
* Output duty 48-52% over 0.21-0.37 V of input swing (the ring's levels at every corner
* and both temperature ends) up to 18 GHz; about 0.05 mW at 4 GHz, tt.
.subckt d2s inp inn out vdd vss
* tail: gate at VDD, a triode resistor that needs no bias net; the pair's common
* mode (0.5 V) leaves it 0.25 V of drain
Nt   tail  vdd  vss   vss  nmos_lvt  l=21n  nfin=6  asej=5.508e-15  adej=5.508e-15  psej=2.3e-07   pdej=2.3e-07   $ triode tail, 1.5x the pair: keeps the tail node low
N1   x     inp  tail  vss  nmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ input pair: gm for a 0.3 V input swing at 11.5 GHz, small load on the ring
N2   y     inn  tail  vss  nmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ input pair, matched to N1
Np1  x     x    vdd   vdd  pmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ mirror diode, as wide as the pair: its pole well above 20 GHz
Np2  y     x    vdd   vdd  pmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ mirror output, equal to the diode: symmetric swing at y
* restoring inverters; the first has a strong NMOS so that its threshold sits at the
* middle of y's swing (about 0.08-0.69 V), which centres the duty
Ni1p  z    y  vdd  vdd  pmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ first inverter pull-up, 3 of 7 fins: threshold at mid-swing of y
Ni1n  z    y  vss  vss  nmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ first inverter pull-down, stronger: y does not reach 0
Ni2p  out  z  vdd  vdd  pmos_lvt  l=21n  nfin=4  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ output inverter: drives div2's clock gates or obuf's first stage
Ni2n  out  z  vss  vss  nmos_lvt  l=21n  nfin=3  asej=2.754e-15  adej=2.754e-15  psej=1.49e-07  pdej=1.49e-07  $ output inverter pull-down, P/N for equal edges
* wire load on every local net and on the driven port
Ctail  tail  vss  {cwire}
Cx     x     vss  {cwire}
Cy     y     vss  {cwire}
Cz     z     vss  {cwire}
Cout   out   vss  {cwire}
.ends d2s
