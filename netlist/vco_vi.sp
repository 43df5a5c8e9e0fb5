* ============================================================================
*  vco_vi.sp : V-to-I converter, ring and pump bias
* ============================================================================
.subckt vco_vi vctrl en itail itail_cp vdd vss
* enable inverter
Nenp  enb  en  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ logic inverter, static
Nenn  enb  en  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ logic inverter, static
* OTA bias, about 4 uA
Rb  vdd  rb  {100k*rscale}  $ OTA bias: (VDD - VGS)/100 k, about 4 uA
Nbsw   rb  en   bd   vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ switch, small drop at 4 uA
Nbd    bd  bd   vss  vss  nmos_lvt  nfin=2  l=84n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ bias diode, long L for matching to the OTA tails
Nboff  bd  enb  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ holds the tails off when en = 0
* references, vlim = 0.8 VDD and dh = 0.5 VDD
Rd1  vdd   vlim  {80k*rscale}   $ divider, 1.75 uA in all: vlim = 0.8 VDD
Rd2  vlim  dh    {120k*rscale}  $ divider: dh = 0.5 VDD
Rd3  dh    dl    {200k*rscale}  $ divider, lower half
Ndsw  dl  en  vss  vss  nmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ divider off when en = 0; Ron << 200 k

* ---- gain path, s1 = vctrl across R_VI ----
Nt1   t1  bd     vss  vss  nmos_lvt   nfin=4   l=84n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ OTA tail, 2x the bias diode, about 8 uA
Na1   x1  s1     t1   vss  nmos_slvt  nfin=4   l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ input pair in subthreshold: works down to vctrl = 0.2 V
Nb1   g1  vctrl  t1   vss  nmos_slvt  nfin=4   l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ matched to Na1
Nla1  x1  x1     vdd  vdd  pmos_lvt   nfin=2   l=42n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ mirror load, diode side
Nlb1  g1  x1     vdd  vdd  pmos_lvt   nfin=2   l=42n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ mirror load, output side
Np1   s1  g1     vdd  vdd  pmos_slvt  nfin=16  l=84n  asej=1.469e-14  adej=1.469e-14  psej=5e-07     pdej=5e-07     $ pass device, wide so the OTA's output floor never binds up to vctrl = VDD
R1  s1  vss  {29.5k*rscale}  $ R_VI: 11.9 uA of the 20 uA at mid-window, I*R_VI = 0.59 V
* Above vlim the clamp pair pulls g1 up, so the current stays bounded with vctrl
* at the rail and never falls as vctrl rises.
Nqt    tq   bd    vss  vss  nmos_lvt   nfin=6  l=84n  asej=5.508e-15  adej=5.508e-15  psej=2.3e-07   pdej=2.3e-07   $ clamp tail = 1.5x OTA tail: outweighs the OTA's sink with vctrl at VDD
Nq1    yq   s1    tq   vss  nmos_slvt  nfin=4  l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ clamp input, off below vlim - 0.1 V
Nq2    vdd  vlim  tq   vss  nmos_slvt  nfin=4  l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ clamp reference side
Nqd    yq   yq    vdd  vdd  pmos_lvt   nfin=4  l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ clamp mirror diode, sized for 12 uA
Nqm    g1   yq    vdd  vdd  pmos_lvt   nfin=4  l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ clamp mirror output into g1, 1:1
Noff1  g1   en    vdd  vdd  pmos_lvt   nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ pass gate to VDD when en = 0

* ---- offset path, s0 = VDD/2 across R_0 ----
Nt0   t0  bd  vss  vss  nmos_lvt   nfin=4   l=84n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ as Nt1
Na0   x0  s0  t0   vss  nmos_slvt  nfin=4   l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ as Na1
Nb0   g0  dh  t0   vss  nmos_slvt  nfin=4   l=42n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ as Nb1
Nla0  x0  x0  vdd  vdd  pmos_lvt   nfin=2   l=42n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ as Nla1
Nlb0  g0  x0  vdd  vdd  pmos_lvt   nfin=2   l=42n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ as Nlb1
Np0   s0  g0  vdd  vdd  pmos_slvt  nfin=16  l=84n  asej=1.469e-14  adej=1.469e-14  psej=5e-07     pdej=5e-07     $ as Np1, same current density for the mirror ratio
R0  s0  vss  {43k*rscale}  $ R_0: I_0 = 0.5 VDD/43 k = 8.1 uA = 0.24 V/R_VI
Noff0  g0  en  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ pass gate to VDD when en = 0

* ---- outputs ----
Nc1a  itail     g1  vdd  vdd  pmos_slvt  nfin=40  l=84n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ 2.5x Np1: ring reference
Nc0a  itail     g0  vdd  vdd  pmos_slvt  nfin=40  l=84n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ 2.5x Np0
Nc1b  itail_cp  g1  vdd  vdd  pmos_slvt  nfin=32  l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ 2x Np1: pump reference
Nc0b  itail_cp  g0  vdd  vdd  pmos_slvt  nfin=32  l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ 2x Np0
Cw1   enb       vss  {cwire}
Cw2   rb        vss  {cwire}
Cw3   bd        vss  {cwire}
Cw4   dh        vss  {cwire}
Cw16  vlim      vss  {cwire}
Cw17  tq        vss  {cwire}
Cw18  yq        vss  {cwire}
Cw5   dl        vss  {cwire}
Cw6   t1        vss  {cwire}
Cw7   x1        vss  {cwire}
Cw8   g1        vss  {cwire}
Cw9   s1        vss  {cwire}
Cw10  t0        vss  {cwire}
Cw11  x0        vss  {cwire}
Cw12  g0        vss  {cwire}
Cw13  s0        vss  {cwire}
Cw14  itail     vss  {cwire}
Cw15  itail_cp  vss  {cwire}
.ends vco_vi
