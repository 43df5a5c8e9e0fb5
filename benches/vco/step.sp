* vco step: a small vctrl step at mid-window, one band code
* ============================================================================
*  step.sp : control-path step response of the ring
* ============================================================================
.param rsrc    = 1k
* en rises in 100 ps because with 20 ps ff at -40 C stopped on 'timestep too small'
* while the V-to-I turned on
.param ten     = 50p
.param tenrise = 100p
.param code    = 8
.param vstart  = {0.50*vdd}
.param vfinal  = {vstart+10m}
.param tstep   = 3.635n
.param trise   = {tstep+10p}
.param tstop   = 5.635n
.param tmax    = 1.119p

.include "../../netlist/vco.sp"

* ---- supplies and inputs ----
vdd    vdd    0      {vdd}
ven    enx    0      pwl(0 0 {ten} 0 {ten+tenrise} {vdd})
Ren    enx    en     {rsrc}
vvc    vcx    0      pwl(0 {vstart} {tstep} {vstart} {trise} {vfinal})
Rvc    vcx    vctrl  {rsrc}
* band bits held, in the band runs' source form
vband3 band3x 0      pwl(0 {int(code/8)%2*vdd})
Rband3 band3x band3  {rsrc}
vband2 band2x 0      pwl(0 {int(code/4)%2*vdd})
Rband2 band2x band2  {rsrc}
vband1 band1x 0      pwl(0 {int(code/2)%2*vdd})
Rband1 band1x band1  {rsrc}
vband0 band0x 0      pwl(0 {int(code)%2*vdd})
Rband0 band0x band0  {rsrc}

* ---- ring under test ----
* itail_cp into an NMOS diode like the pump's input diode (16 x 2 fins, l = 42 nm)
vicp   itail_cp icpd 0
Ncpd   icpd   icpd   0  0  nmos_lvt  nfin=32  l=42n
Xvco   vctrl  en  band3  band2  band1  band0  ckp  ckn  itail_cp  vdd  0  vco

* ---- ring loads ----
* two d2s (divider and output buffer) on their own supply, each loaded by its next
* stage's input (div2 clock, obuf first inverter), estimated
vddl   vddl   0      {vdd}
Xd1    ckp    ckn    dout1  vddl  0  d2s
Xd2    ckp    ckn    dout2  vddl  0  d2s
Cdo1   dout1  0      {0.5f*cscale}
Cdo2   dout2  0      {0.5f*cscale}

* 100 pS from every node to ground and gmin, as in the band runs
.options method=trap rshunt=1e10 gmin=1e-10
.save v(ckp) v(ckn) i(vdd) i(vicp)
.tran {tmax} {tstop} 0 {tmax}
.control
set filetype=ascii
run
write wave.raw v(ckp) v(ckn) i(vdd) i(vicp)
.endc
.end
