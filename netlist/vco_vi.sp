* ============================================================================
*  vco_vi.sp : V-to-I converter, ring and pump bias
* ============================================================================
.subckt vco_vi vctrl en itail itail_cp vdd vss
* enable inverter
Nenp  enb  en  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ logic inverter, static
Nenn  enb  en  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ logic inverter, static
* Every branch runs at eight times its first design's current, with resistors at an
* eighth, because the chain's noise referred to vctrl falls with the current (its thermal
* part as one over the square root). The pump copy keeps its absolute current.

* OTA bias, about 32 uA
Rb  vdd  rb  {12.5k*rscale}  $ OTA bias: (VDD - VGS)/12.5 k, about 32 uA
Nbsw   rb  en   bd   vss  nmos_lvt  nfin=16  l=21n  asej=1.469e-14  adej=1.469e-14  psej=5e-07    pdej=5e-07    $ switch, small drop at 32 uA
Nbd    bd  bd   vss  vss  nmos_lvt  nfin=16  l=84n  asej=1.469e-14  adej=1.469e-14  psej=5e-07    pdej=5e-07    $ bias diode, long L for matching to the OTA tails
Nboff  bd  enb  vss  vss  nmos_lvt  nfin=1   l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08  pdej=9.5e-08  $ holds the tails off when en = 0
* references, vlim = 0.95 VDD and dh = 0.5 VDD
Rd1  vdd   vlim  {2.5k*rscale}   $ divider, 14 uA in all: vlim = 0.95 VDD
Rd2  vlim  dh    {22.5k*rscale}  $ divider: dh = 0.5 VDD
Rd3  dh    dl    {25k*rscale}    $ divider, lower half
Ndsw  dl  en  vss  vss  nmos_lvt  nfin=16  l=21n  asej=1.469e-14  adej=1.469e-14  psej=5e-07  pdej=5e-07  $ divider off when en = 0; Ron << 25 k

* ---- gain path, s1 = vctrl across R_VI ----
Nt1   t1  bd     vss  vss  nmos_lvt   nfin=32   l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ OTA tail, 2x the bias diode, about 64 uA
Na1   x1  s1     t1   vss  nmos_slvt  nfin=32   l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ input pair in subthreshold: works down to vctrl = 0.2 V
Nb1   g1  vctrl  t1   vss  nmos_slvt  nfin=32   l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ matched to Na1
Nla1  x1  x1     vdd  vdd  pmos_lvt   nfin=16   l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ mirror load, diode side
Nlb1  g1  x1     vdd  vdd  pmos_lvt   nfin=16   l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ mirror load, output side
Np1   s1  g1     vdd  vdd  pmos_slvt  nfin=128  l=84n  asej=1.175e-13  adej=1.175e-13  psej=3.524e-06  pdej=3.524e-06  $ pass device, wide so the OTA's output floor never binds up to vctrl = VDD
R1  s1  vss  {3.6875k*rscale}  $ R_VI: 95 uA of the 160 uA at mid-window, I*R_VI = 0.59 V
* Near vlim the clamp pair pulls g1 up, so the current stays bounded with vctrl
* at the rail and never falls as vctrl rises. Its knee is kept high because, with
* vlim at 0.8 VDD and a matched pair it took 4.5% of itail and 43% of the slope at
* 0.7 VDD and 125 C, where the ring's gain then fell to 1/1.8 of its cold value. With
* vlim at 0.95 VDD it takes 0.8% of itail and 12-13% of the slope there (DC sweep with
* vco_bias as load, every corner, against the clamp input grounded). An lvt clamp input
* did better (7%) but stopped the model bench's bias start-up deck at ff_cold.
Nqt    tq   bd    vss  vss  nmos_lvt   nfin=48  l=84n  asej=4.406e-14  adej=4.406e-14  psej=1.364e-06  pdej=1.364e-06  $ clamp tail = 1.5x OTA tail: outweighs the OTA's sink with vctrl at VDD
Nq1    yq   s1    tq   vss  nmos_slvt  nfin=32  l=42n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ clamp input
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
Np0   s0  g0  vdd  vdd  pmos_slvt  nfin=128  l=84n  asej=1.175e-13  adej=1.175e-13  psej=3.524e-06  pdej=3.524e-06  $ as Np1, same current density for the mirror ratio
R0  s0  vss  {5.375k*rscale}  $ R_0: I_0 = 0.5 VDD/5.375 k = 65 uA = 0.24 V/R_VI
Noff0  g0  en  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16  adej=9.18e-16  psej=9.5e-08  pdej=9.5e-08  $ pass gate to VDD when en = 0

* ---- outputs ----
Nc1a  itail  g1  vdd  vdd  pmos_slvt  nfin=320  l=84n  asej=2.938e-13  adej=2.938e-13  psej=8.708e-06  pdej=8.708e-06  $ 2.5x Np1: ring reference
Nc0a  itail  g0  vdd  vdd  pmos_slvt  nfin=320  l=84n  asej=2.938e-13  adej=2.938e-13  psej=8.708e-06  pdej=8.708e-06  $ 2.5x Np0
* The pump's reference follows vctrl/R_VI, mostly, because the ring's K/f falls about as
* 1/vctrl over the window: with this copy I_CP*K/f varies by 3-9% over the lock points
* at one temperature, against 8-40% with the ring's own mix of I_0 and vctrl/R_VI.
* K/f*vctrl falls by 1.55 from -40 to 125 C at every corner. The lvt and rvt copies run
* deeper in weak inversion and rise with temperature as their thresholds fall, which
* puts that factor back, so a part calibrated at one end holds f_c within 2% at the
* other. The four ratios are fitted together to the lock points of both ends.
* Note that the trim must then stay fixed (code 8 gives 8.9-10.9 MHz at tt, ss_hot and
* ff_cold in the model bench): a trim set from the ring's measured gain puts the ring's
* temperature back in, 1.6 times between the ends (13.3 MHz at ss_hot).
Nc1b  itail_cp  g1  vdd  vdd  pmos_slvt  nfin=31   l=84n  asej=2.846e-14  adej=2.846e-14  psej=9.05e-07   pdej=9.05e-07   $ 23 uA at mid-window, flat in temperature (tt)
Nc0b  itail_cp  g0  vdd  vdd  pmos_slvt  nfin=10   l=84n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07   pdej=3.38e-07   $ 5 uA: flattens I_CP*K/f across the window
Nc2b  itail_cp  g1  vdd  vdd  pmos_lvt   nfin=31   l=84n  asej=2.846e-14  adej=2.846e-14  psej=9.05e-07   pdej=9.05e-07   $ 4.4 uA (-40 C) to 8.6 uA (125 C) at mid-window
Nc3b  itail_cp  g1  vdd  vdd  pmos_rvt   nfin=294  l=84n  asej=2.699e-13  adej=2.699e-13  psej=8.006e-06  pdej=8.006e-06  $ 3.8 uA to 23 uA at mid-window: most of the rise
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
