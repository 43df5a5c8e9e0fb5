* ============================================================================
*  vco_vi.sp : V-to-I converter, ring and pump bias
* ============================================================================
.subckt vco_vi vctrl en itail itail_cp vdd vss
* enable inverter
Nenp  enb  en  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ logic inverter, static
Nenn  enb  en  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ logic inverter, static
* Every branch runs at eight times its first design's current, with resistors at an
* eighth, because the chain's noise referred to vctrl falls with the current (its thermal
* part as one over the square root). The pass devices and R_VI, R_0 run at four times
* that again, and the output mirrors take a quarter of their current, so itail and the
* pump copy keep their values.

* OTA bias, about 32 uA
Rb  vdd  rb  {12.5k*rscale}  $ OTA bias: (VDD - VGS)/12.5 k, about 32 uA
Nbsw   rb  en   bd   vss  nmos_lvt  nfin=16  l=21n  asej=1.469e-14  adej=1.469e-14  psej=5e-07    pdej=5e-07    $ switch, small drop at 32 uA
Nbd    bd  bd   vss  vss  nmos_lvt  nfin=16  l=84n  asej=1.469e-14  adej=1.469e-14  psej=5e-07    pdej=5e-07    $ bias diode, long L for matching to the OTA tails
Nboff  bd  enb  vss  vss  nmos_lvt  nfin=1   l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08  pdej=9.5e-08  $ holds the tails off when en = 0
* references, vlim = 0.8 VDD and dh = 0.5 VDD
Rd1  vdd   vlim  {10k*rscale}  $ divider, 14 uA in all: vlim = 0.8 VDD
Rd2  vlim  dh    {15k*rscale}  $ divider: dh = 0.5 VDD
Rd3  dh    dl    {25k*rscale}  $ divider, lower half
Ndsw  dl  en  vss  vss  nmos_lvt  nfin=16  l=21n  asej=1.469e-14  adej=1.469e-14  psej=5e-07  pdej=5e-07  $ divider off when en = 0; Ron << 25 k

* ---- gain path, s1 = vctrl across R_VI ----
Nt1   t1  bd     vss  vss  nmos_lvt   nfin=32   l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ OTA tail, 2x the bias diode, about 64 uA
Na1   x1  s1     t1   vss  nmos_slvt  nfin=32   l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ input pair in subthreshold: works down to vctrl = 0.2 V
Nb1   g1  vctrl  t1   vss  nmos_slvt  nfin=32   l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ matched to Na1
Nla1  x1  x1     vdd  vdd  pmos_lvt   nfin=16   l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ mirror load, diode side
Nlb1  g1  x1     vdd  vdd  pmos_lvt   nfin=16   l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ mirror load, output side
Np1   s1  g1     vdd  vdd  pmos_slvt  nfin=512  l=84n  asej=4.7e-13    adej=4.7e-13    psej=1.389e-05  pdej=1.389e-05  $ pass device, wide so the OTA's output floor never binds up to vctrl = VDD
R1  s1  vss  {0.921875k*rscale}  $ R_VI: 380 uA at mid-window, I*R_VI = 0.35 V
* Near vlim the clamp pair pulls g1 up, so the current stays bounded with vctrl
* at the rail and never falls as vctrl rises. Note that it already conducts inside the
* window: at 125 C it lowers itail by 1.2% (tt) to 1.3% (ss) at 0.6 VDD and by 4.5% to
* 4.7% at 0.7 VDD, against a copy with the clamp input grounded (DC sweep of this
* netlist with vco_bias as load, commit a0f62bf). The band rows are measured with it.
Nqt    tq   bd    vss  vss  nmos_lvt   nfin=48  l=84n  asej=4.406e-14  adej=4.406e-14  psej=1.364e-06  pdej=1.364e-06  $ clamp tail = 1.5x OTA tail: outweighs the OTA's sink with vctrl at VDD
Nq1    yq   s1    tq   vss  nmos_slvt  nfin=32  l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ clamp input, 14% of the tail at 0.7 VDD and 125 C
Nq2    vdd  vlim  tq   vss  nmos_slvt  nfin=32  l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ clamp reference side
Nqd    yq   yq    vdd  vdd  pmos_lvt   nfin=32  l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ clamp mirror diode, sized for 96 uA
Nqm    g1   yq    vdd  vdd  pmos_lvt   nfin=32  l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ clamp mirror output into g1, 1:1
Noff1  g1   en    vdd  vdd  pmos_lvt   nfin=1   l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08    pdej=9.5e-08    $ pass gate to VDD when en = 0

* ---- offset path, s0 = VDD/2 across R_0 ----
Nt0   t0  bd  vss  vss  nmos_lvt   nfin=32   l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ as Nt1
Na0   x0  s0  t0   vss  nmos_slvt  nfin=32   l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ as Na1
Nb0   g0  dh  t0   vss  nmos_slvt  nfin=32   l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ as Nb1
Nla0  x0  x0  vdd  vdd  pmos_lvt   nfin=16   l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ as Nla1
Nlb0  g0  x0  vdd  vdd  pmos_lvt   nfin=16   l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ as Nlb1
Np0   s0  g0  sp0  vdd  pmos_slvt  nfin=512  l=84n  asej=4.7e-13    adej=4.7e-13    psej=1.389e-05  pdej=1.389e-05  $ as Np1, same current density for the mirror ratio
Rsp0  vdd  sp0  {187.5*rscale}     $ 49 mV: degenerates the offset mirror, a third of its noise
R0    s0   vss  {1.34375k*rscale}  $ R_0: I_0 = 0.5 VDD/1.34375 k = 260 uA = 0.24 V/R_VI
Noff0  g0  en  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ pass gate to VDD when en = 0

* ---- outputs ----
Nc1a  itail     g1  vdd   vdd  pmos_slvt  nfin=320  l=84n  asej=2.938e-13  adej=2.938e-13  psej=8.708e-06  pdej=8.708e-06  $ 0.625x Np1: ring reference
Nc0a  itail     g0  sc0a  vdd  pmos_slvt  nfin=320  l=84n  asej=2.938e-13  adej=2.938e-13  psej=8.708e-06  pdej=8.708e-06  $ 0.625x Np0
Nc1b  itail_cp  g1  vdd   vdd  pmos_slvt  nfin=32   l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ Np1/16: pump reference, 40 uA in all at mid-window
Nc0b  itail_cp  g0  sc0b  vdd  pmos_slvt  nfin=32   l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ Np0/16
Rsc0a  vdd       sc0a  {300*rscale}  $ Rsp0 x 512/320
Rsc0b  vdd       sc0b  {3k*rscale}   $ Rsp0 x 512/32
Cw1    enb       vss   {cwire}
Cw2    rb        vss   {cwire}
Cw3    bd        vss   {cwire}
Cw4    dh        vss   {cwire}
Cw16   vlim      vss   {cwire}
Cw17   tq        vss   {cwire}
Cw18   yq        vss   {cwire}
Cw5    dl        vss   {cwire}
Cw6    t1        vss   {cwire}
Cw7    x1        vss   {cwire}
Cw8    g1        vss   {cwire}
Cw9    s1        vss   {cwire}
Cw10   t0        vss   {cwire}
Cw11   x0        vss   {cwire}
Cw12   g0        vss   {cwire}
Cw13   s0        vss   {cwire}
Cw14   itail     vss   {cwire}
Cw15   itail_cp  vss   {cwire}
Cw19   sp0       vss   {cwire}
Cw20   sc0a      vss   {cwire}
Cw21   sc0b      vss   {cwire}
.ends vco_vi
