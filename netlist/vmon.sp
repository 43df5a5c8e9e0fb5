* ============================================================================
*  vmon.sp : control-window monitor, two comparators
* ============================================================================
.subckt vmon vctrl en lo hi vdd vss
Nep   enb  en   vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ enable inverter, minimum
Nen   enb  en   vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ enable inverter, minimum
Nelp  enl  enb  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ local enable (port en sees one inverter)
Neln  enl  enb  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ local enable

* ---- threshold divider, 0.2 : 0.6 : 0.2 ----
Nds1  r1  enb  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ divider switch, under 1% of the string
Rd1  r1   rhi  {60k*rscale}   $ top fifth: rhi = 0.8 VDD
Rd2  rhi  rlo  {180k*rscale}  $ middle three fifths
Rd3  rlo  r0   {60k*rscale}   $ bottom fifth: rlo = 0.2 VDD
Nds0  r0  enl  vss  vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ divider switch, the same share as the top one

* ---- bias ----
Nbs  rb1  enb  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ bias switch
Rb  rb1  nb  {200k*rscale}  $ about 2 uA: (VDD - Vgs)/R
Nbd  nb  nb   vss  vss  nmos_lvt  nfin=1  l=84n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08  $ bias diode, long: strong inversion for quiet mirrors
Nbo  nb  enb  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=4.59e-16  psej=9.5e-08  pdej=3.4e-08  $ holds the bias off when en = 0
Nbc  pb  nb   vss  vss  nmos_lvt  nfin=1  l=84n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ copy into the PMOS diode
Npd  pb  pb   vdd  vdd  pmos_lvt  nfin=1  l=84n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ PMOS bias diode
Npo  pb  enl  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ holds the PMOS bias off when en = 0

* ---- hi comparator, vctrl against rhi ----
* Four input and two long load fingers a side average the 15 mV device offset down
* to 13-15 mV sigma of the threshold over 16 seeds.
Nht    th  nb     vss  vss  nmos_lvt   nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ tail, 2 uA
Nh10   h1  rhi    th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger (reference side)
Nh11   h1  rhi    th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nh12   h1  rhi    th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nh13   h1  rhi    th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nh20   ho  vctrl  th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger (vctrl side)
Nh21   ho  vctrl  th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nh22   ho  vctrl  th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nh23   ho  vctrl  th   vss  nmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nhl10  h1  h1     vdd  vdd  pmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ long for low gm, slvt for the pair's Vds at 0.8 VDD
Nhl11  h1  h1     vdd  vdd  pmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ mirror load finger
Nhl20  ho  h1     vdd  vdd  pmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ mirror load finger
Nhl21  ho  h1     vdd  vdd  pmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ mirror load finger
Nhs    h2  ho     vdd  vdd  pmos_slvt  nfin=2  l=84n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ second stage: twice a load finger (same type), 2 uA at balance
Nhk    h2  nb     vss  vss  nmos_lvt   nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ second-stage load, 2 uA
Nho    h2  enb    vss  vss  nmos_lvt   nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds h2 low when en = 0: no floating gate in the output logic
Nhoff  ho  enl    vdd  vdd  pmos_lvt   nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds ho high when en = 0: the second stage stays off
* hi output, low while en = 0
Nhip  h2b  h2   vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ inverter
Nhin  h2b  h2   vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ inverter
Nhop  hi   h2b  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ output inverter into the logic (~1 fF)
Nhon  hi   h2b  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ output inverter

* ---- lo comparator, vctrl against rlo ----
Nlt    tl   pb     vdd  vdd  pmos_lvt   nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ tail, 2 uA
Nl10   l1   rlo    tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger (reference side)
Nl11   l1   rlo    tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nl12   l1   rlo    tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nl13   l1   rlo    tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nl20   lo1  vctrl  tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger (vctrl side)
Nl21   lo1  vctrl  tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nl22   lo1  vctrl  tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nl23   lo1  vctrl  tl   vdd  pmos_lvt   nfin=1  l=42n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ input finger
Nll10  l1   l1     vss  vss  nmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ long for low gm, slvt for the pair's Vsd at 0.2 VDD
Nll11  l1   l1     vss  vss  nmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ mirror load finger
Nll20  lo1  l1     vss  vss  nmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ mirror load finger
Nll21  lo1  l1     vss  vss  nmos_slvt  nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ mirror load finger
Nls    l2   lo1    vss  vss  nmos_slvt  nfin=2  l=84n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ second stage: twice a load finger (same type), 2 uA at balance
Nlk    l2   pb     vdd  vdd  pmos_lvt   nfin=1  l=84n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ second-stage load, 2 uA
Nlo    l2   enl    vdd  vdd  pmos_lvt   nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds l2 high when en = 0: no floating gate in the output logic
Nloff  lo1  enb    vss  vss  nmos_lvt   nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds lo1 low when en = 0: the second stage stays off
* lo output, low while en = 0
Nlop  lo  l2  vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ output inverter into the logic (~1 fF)
Nlon  lo  l2  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ output inverter
Cw1   enb  vss  {cwire}
Cw22  enl  vss  {cwire}
Cw2   r1   vss  {cwire}
Cw3   rhi  vss  {cwire}
Cw4   rlo  vss  {cwire}
Cw5   r0   vss  {cwire}
Cw6   rb1  vss  {cwire}
Cw7   nb   vss  {cwire}
Cw8   pb   vss  {cwire}
Cw9   th   vss  {cwire}
Cw10  h1   vss  {cwire}
Cw11  ho   vss  {cwire}
Cw12  h2   vss  {cwire}
Cw13  h2b  vss  {cwire}
Cw15  tl   vss  {cwire}
Cw16  l1   vss  {cwire}
Cw17  lo1  vss  {cwire}
Cw18  l2   vss  {cwire}
Cw20  lo   vss  {cwire}
Cw21  hi   vss  {cwire}
.ends vmon
