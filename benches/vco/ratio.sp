* vco ratio: the counter alone, its ratio changed mid-count
* ============================================================================
*  ratio.sp : counter ratio change between 7 and 10
* ============================================================================
* m1 and m0 share one pin, so the ratio is 7 (both low) or 10 (both high).
.param before  = 7
.param after   = 10
.param fclk    = 4g
.param edge    = 20p
.param tfirst  = {2.6/fclk}
.param width   = {0.5/fclk-edge}
.param period  = {1/fclk}
.param trel    = {1/fclk}
.param trelr   = {trel+edge}
.param tchange = {tfirst+17.5/fclk}
.param tchanger = {tchange+edge}
.param tstop   = {tfirst+43.5/fclk}
.param tmax    = 4p

Vdd    vdd    0  {vdd}

* ---- counter clock ----
* div2's q in the chain; every pin is driven by a logic output stage (inverter of
* 2/2 fins lvt) from its complement
Vck_s    ck_s    0  PULSE({vdd} 0 {tfirst} {edge} {edge} {width} {period})
Nck_p    ck    ck_s    vdd  vdd  pmos_lvt  l=21n  nfin=2
Nck_n    ck    ck_s    0    0    nmos_lvt  l=21n  nfin=2
Cck_w    ck    0  {cwire}

* ---- reset and ratio pins ----
Vrstb_s  rstb_s  0  PWL(0 {vdd} {trel} {vdd} {trelr} 0)
Nrstb_p  rstb  rstb_s  vdd  vdd  pmos_lvt  l=21n  nfin=2
Nrstb_n  rstb  rstb_s  0    0    nmos_lvt  l=21n  nfin=2
Crstb_w  rstb  0  {cwire}
Vm_s     m_s     0  PWL(0 {(1-(before-7)/3)*vdd} {tchange} {(1-(before-7)/3)*vdd} {tchanger} {(1-(after-7)/3)*vdd})
Nm_p     m     m_s     vdd  vdd  pmos_lvt  l=21n  nfin=2
Nm_n     m     m_s     0    0    nmos_lvt  l=21n  nfin=2
Cm_w     m     0  {cwire}

Xc     ck   m   m   rstb  fb  vdd  0  cnt

Cfb    fb   0   2f

* ---- operating point guide ----
* the counter as its reset holds it (t = 1, s = 0, fb flop 0); without it the
* operating point failed at ss_hot -40 C (node rstb)
.nodeset v(xc.fs0_m)=0 v(xc.fs0_mb)={vdd} v(xc.fs0_s)={vdd} v(xc.s0)=0 v(xc.s0b)={vdd}
+ v(xc.fs1_m)=0 v(xc.fs1_mb)={vdd} v(xc.fs1_s)={vdd} v(xc.s1)=0 v(xc.s1b)={vdd}
+ v(xc.fs2_m)=0 v(xc.fs2_mb)={vdd} v(xc.fs2_s)={vdd} v(xc.s2)=0 v(xc.s2b)={vdd}
+ v(xc.fs3_m)=0 v(xc.fs3_mb)={vdd} v(xc.fs3_s)={vdd} v(xc.s3)=0 v(xc.s3b)={vdd}
+ v(xc.ft_m)={vdd} v(xc.ft_mb)=0 v(xc.ft_s)=0 v(xc.t)={vdd} v(xc.tb)=0
+ v(xc.ff_m)=0 v(xc.ff_mb)={vdd} v(xc.ff_s)={vdd} v(xc.fq)=0

* 10 Gohm from every node to ground for the operating point, KLU for speed
.options rshunt=1e10 klu
.save v(fb)
.tran {tmax} {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
wrdata fb.txt v(fb)
.endc
.end
