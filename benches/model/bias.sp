* model bench bias: pump bias start-up from the release of reset
* ============================================================================
*  bias.sp : pump current from en rising, UP on, vctrl at the preset
* ============================================================================
.param rsrc     = 1k
.param trim     = 8

* ---- supplies and bias ----
* en ramps over 5 ns from 0.1 ns: with 1 ns the V-to-I's start stopped the solver at
* ff_cold ("timestep too small" at en)
vdd     vdd     0      {vdd}
venx    enx     0      pwl(0 0 0.1n 0 5.1n {vdd})
Ren     enx     en     {rsrc}
Vvc     vctrl   0      {0.4*vdd}
Xvi     vctrl   en     itail  icpb  vdd  0  vco_vi
Xbias   itail   vbp    vbn    vdd   0    vco_bias
Xsl0    vdd     vbp    slp0   sln0  vbp  vbn  vdd  0  vco_stage
Xsl1    vdd     vbp    slp1   sln1  vbp  vbn  vdd  0  vco_stage
Xsl2    vdd     vbp    slp2   sln2  vbp  vbn  vdd  0  vco_stage
Xsl3    vdd     vbp    slp3   sln3  vbp  vbn  vdd  0  vco_stage
Vtrim4  trim4x  0      {int(trim/16)%2*vdd}
Rtrim4  trim4x  trim4  {rsrc}
Vtrim3  trim3x  0      {int(trim/8)%2*vdd}
Rtrim3  trim3x  trim3  {rsrc}
Vtrim2  trim2x  0      {int(trim/4)%2*vdd}
Rtrim2  trim2x  trim2  {rsrc}
Vtrim1  trim1x  0      {int(trim/2)%2*vdd}
Rtrim1  trim1x  trim1  {rsrc}
Vtrim0  trim0x  0      {int(trim)%2*vdd}
Rtrim0  trim0x  trim0  {rsrc}

* ---- pump enabled, UP on ----
Vpe     pex     0      {vdd}
Rpe     pex     pump_en  {rsrc}
Xcp     up      upb    dn     dnb   icpb  trim4  trim3  trim2  trim1  trim0  pump_en  vctrl  vdd  0  cp
Vup     up      0      {vdd}
Vupb    upb     0      0
Vdn     dn      0      0
Vdnb    dnb     0      {vdd}

.options method=trap rshunt=1e10 gmin=1e-10
.save i(Vvc)
.tran 10p 60n 0 50p
.control
set filetype=ascii
run
wrdata w.dat i(Vvc)
.endc
.end
