* liftring loop: the ring with the loop's loads at a held control voltage
* ============================================================================
*  vco.sp : the ring at a static control voltage
* ============================================================================
.param band    = 8
.param vctrl   = 0.31
.param tstop   = 5n
.param tmax    = 2.5p
.param kickp   = 0.95
.param kickn   = 0.5
.param rsrc    = 1k
.param croot   = 20f

.include ../../netlist/vco.sp

* ---- supplies ----
Vvco   vdd_vco   0  {vdd}
Vdiv   vdd_div   0  {vdd}
Vobuf  vdd_obuf  0  {vdd}

* ---- controls ----
Ven     en_s     0  {vdd}
Vband3  band3_s  0  {int(band/8)%2*vdd}
Vband2  band2_s  0  {int(band/4)%2*vdd}
Vband1  band1_s  0  {int(band/2)%2*vdd}
Vband0  band0_s  0  {int(band)%2*vdd}
Vvctrl  vctrl_s  0  {vctrl}
Ren     en_s     en     {rsrc}
Rband3  band3_s  band3  {rsrc}
Rband2  band2_s  band2  {rsrc}
Rband1  band1_s  band1  {rsrc}
Rband0  band0_s  band0  {rsrc}
Rvctrl  vctrl_s  vctrl  {rsrc}

* ---- ring and its loads in the loop ----
Xvco vctrl en band3 band2 band1 band0 ckp ckn icpb vdd_vco 0 vco
* the pump's input diode (16 units of 2 fins at 42 nm) sinks itail_cp
Ndcp icpb icpb 0 0 nmos_lvt nfin=32 l=42n
Xd2sd  ckp  ckn      ckd  vdd_div   0  d2s
Xdiv2  ckd  en       ck2  ck2b      vdd_div  0  div2
Xd2so  ckp  ckn      cko  vdd_obuf  0  d2s
Xobuf  cko  clk_out  vdd_obuf  0    obuf
Croot  clk_out  0  {croot*cscale}

* the ring released from unequal outputs
.ic v(ckp)={kickp*vdd} v(ckn)={kickn*vdd}
.save v(ckp) v(ckn)

.options method=trap itl1=500 rshunt=1e10 gmin=1e-10
.tran 0.1p {tstop} 0 {tmax}

.control
set filetype=ascii
run
wrdata w.dat v(ckp) v(ckn)
.endc
.end
