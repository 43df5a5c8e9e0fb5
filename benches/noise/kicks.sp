* ============================================================================
*  kicks.sp : ring at its lock point, charge kicks into ckp
* ============================================================================
.include "../../netlist/vco.sp"
.param vctrl_v  = 0.30      $ lock point at N = 16, V
.param band3_b  = 1
.param band2_b  = 0
.param band1_b  = 0
.param band0_b  = 0
.param i_kick   = 10u       $ kick current, A (2 ps at full height: q = 2 ps x i_kick)
.param t_kick   = 5n        $ first kick
.param t_space  = 1.01n     $ kick spacing, a whole number of cycles plus a share
.param t_step   = 1.6p      $ maximum time step
.param t_stop   = 30n

* supply and controls, as the model bench's ring runs drive them
Vdd    vdd    0      {vdd}
Ven    enx    0      pwl(0 0 50p 0 150p {vdd})
Ren    enx    en     1k
Vvc    vcx    0      {vctrl_v}
Rvc    vcx    vctrl  1k
Vb3    b3x    0      {band3_b*vdd}
Rb3    b3x    band3  1k
Vb2    b2x    0      {band2_b*vdd}
Rb2    b2x    band2  1k
Vb1    b1x    0      {band1_b*vdd}
Rb1    b1x    band1  1k
Vb0    b0x    0      {band0_b*vdd}
Rb0    b0x    band0  1k

* the ring and its loads: pump input diode, two d2s
Ncpd   itail_cp itail_cp 0 0 nmos_lvt nfin=32 l=42n
Xvco   vctrl en band3 band2 band1 band0 ckp ckn itail_cp vdd 0 vco
Vddl   vddl   0      {vdd}
Xd1    ckp ckn ckd vddl 0 d2s
Xd2    ckp ckn cko vddl 0 d2s
Cko    cko    0      {0.5f*cscale}
Cdo    ckd    0      {0.5f*cscale}

* kicks into ckp: 1 ps edges, 1 ps flat top
Ikick  0      ckp    pulse(0 {i_kick} {t_kick} 1p 1p 1p {t_space})

* rshunt and gmin: the operating point with en = 0 converges at ff and -40 C
.options method=trap rshunt=1e10 gmin=1e-10
.save v(ckp) v(ckn) v(xvco.xring.p2) v(xvco.xring.n2) v(xvco.vbp) v(xvco.vbn)
.tran {t_step} {t_stop} 0 {t_step}
.control
set filetype=ascii
run
wrdata w.dat v(ckp) v(ckn) v(xvco.xring.p2) v(xvco.xring.n2) v(xvco.vbp) v(xvco.vbn)
.endc
.end
