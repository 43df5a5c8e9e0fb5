* ============================================================================
*  vpreset.sp : control-voltage preset, two hold levels
* ============================================================================
.subckt vpreset hold hsel vctrl vdd vss

* ---- select logic ----
Nhip  holdb  hold  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07
Nhin  holdb  hold  vss  vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07
* lo = NOR(holdb, hsel): 0.40 VDD level on
Nlp1  lp  holdb  vdd  vdd  pmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=1.836e-15  psej=1.76e-07  pdej=3.4e-08   $ series pair, wide: 256 fins of gate load
Nlp2  lo  hsel   lp   vdd  pmos_lvt  nfin=4  l=21n  asej=1.836e-15  adej=3.672e-15  psej=3.4e-08   pdej=1.76e-07
Nln1  lo  holdb  vss  vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07
Nln2  lo  hsel   vss  vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07
* hib = NAND(hold, hsel): 0.70 VDD level on when low
Nhp1  hib  hold  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07
Nhp2  hib  hsel  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07
Nhn1  hib  hold  hn   vss  nmos_lvt  nfin=4  l=21n  asej=1.836e-15  adej=3.672e-15  psej=3.4e-08   pdej=1.76e-07  $ series pair, wide: 256 fins of gate load
Nhn2  hn   hsel  vss  vss  nmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=1.836e-15  psej=1.76e-07  pdej=3.4e-08

* ---- 0.40 VDD level ----
* The string hangs from vdd with its switch at the bottom, so while it is off it sits at
* vdd with no current and the pass device sees Vgs = -vctrl (deep cut-off at 125 C).
Rlt  vdd  vpl  {600*rscale}  $ 0.6 of the string
Rlb  vpl  bl   {370*rscale}  $ 0.4 with its switch, Thevenin about 240 ohm
Nlsw  bl     lo  vss  vss  nmos_rvt  nfin=192  l=21n  asej=1.763e-13  adej=1.763e-13  psej=5.252e-06  pdej=5.252e-06  $ rvt for off leakage; its 30 ohm counts in the 0.4
Nlps  vctrl  lo  vpl  vss  nmos_lvt  nfin=64   l=21n  asej=5.875e-14  adej=5.875e-14  psej=1.796e-06  pdej=1.796e-06  $ pass at Vgs = 0.42 V; lvt for leakage

* ---- 0.70 VDD level ----
* Mirror image: switch at the top, so while off the string sits at vss and the PMOS pass
* sees Vsg = vctrl - vdd.
Nhsw  th  hib  vdd  vdd  pmos_rvt  nfin=192  l=21n  asej=1.763e-13  adej=1.763e-13  psej=5.252e-06  pdej=5.252e-06  $ rvt for off leakage; its 45 ohm counts in the 0.3
Rht  th   vph  {255*rscale}  $ 0.3 with its switch
Rhb  vph  vss  {700*rscale}  $ 0.7 of the string, Thevenin about 210 ohm
Nhps  vctrl  hib  vph  vdd  pmos_lvt  nfin=64  l=21n  asej=5.875e-14  adej=5.875e-14  psej=1.796e-06  pdej=1.796e-06  $ pass at Vsg = 0.49 V; lvt for leakage

* ---- wire loads ----
Cw1  holdb  vss  {cwire}
Cw2  lp     vss  {cwire}
Cw3  lo     vss  {cwire}
Cw4  hib    vss  {cwire}
Cw5  hn     vss  {cwire}
Cw6  vpl    vss  {cwire}
Cw7  bl     vss  {cwire}
Cw8  th     vss  {cwire}
Cw9  vph    vss  {cwire}
.ends vpreset
