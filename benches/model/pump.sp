* model bench pump: UP and DN currents over the control range at four trims
* ============================================================================
*  pump.sp : pump currents over vctrl at four trim codes
* ============================================================================
.param trim_lo   = 0
.param trim_nom  = 8
.param trim_mid  = 16
.param trim_hi   = 31
.param sweep_lo  = {0.10*vdd}
.param sweep_hi  = {0.90*vdd}
.param sweep_dv  = {0.10*vdd}

* ---- supplies and bias ----
* The pump takes its bias from the V-to-I and the replica bias, with four ring stages
* static on the bias lines.
vdd     vdd     0      {vdd}
ven     en      0      {vdd}
Vvc     vctrl   0      {0.5*vdd}
Xvi     vctrl   en     itail  icpb  vdd  0  vco_vi
Xbias   itail   vbp    vbn    vdd   0    vco_bias
Xsl0    vdd     vbp    slp0   sln0  vbp  vbn  vdd  0  vco_stage
Xsl1    vdd     vbp    slp1   sln1  vbp  vbn  vdd  0  vco_stage
Xsl2    vdd     vbp    slp2   sln2  vbp  vbn  vdd  0  vco_stage
Xsl3    vdd     vbp    slp3   sln3  vbp  vbn  vdd  0  vco_stage

* ---- pump, switches and trim held by sources ----
Xcp     up      upb    dn     dnb   icpb  trim4  trim3  trim2  trim1  trim0  en  vctrl  vdd  0  cp
Vup     up      0      0
Vupb    upb     0      {vdd}
Vdn     dn      0      0
Vdnb    dnb     0      {vdd}
Vtrim4  trim4   0      0
Vtrim3  trim3   0      0
Vtrim2  trim2   0      0
Vtrim1  trim1   0      0
Vtrim0  trim0   0      0

.options rshunt=1e10 gmin=1e-10
.csparam vsup  = {vdd}
.csparam code1 = {trim_lo}
.csparam code2 = {trim_nom}
.csparam code3 = {trim_mid}
.csparam code4 = {trim_hi}
.csparam v_lo  = {sweep_lo}
.csparam v_hi  = {sweep_hi+1u}
.csparam v_dv  = {sweep_dv}
.control
set filetype=ascii
foreach code $&code1 $&code2 $&code3 $&code4
  let b4 = (floor($code/16) - 2*floor($code/32))*vsup
  let b3 = (floor($code/8) - 2*floor($code/16))*vsup
  let b2 = (floor($code/4) - 2*floor($code/8))*vsup
  let b1 = (floor($code/2) - 2*floor($code/4))*vsup
  let b0 = ($code - 2*floor($code/2))*vsup
  alter Vtrim4 dc = $&b4
  alter Vtrim3 dc = $&b3
  alter Vtrim2 dc = $&b2
  alter Vtrim1 dc = $&b1
  alter Vtrim0 dc = $&b0

  * UP on
  alter Vup  dc = $&vsup
  alter Vupb dc = 0
  alter Vdn  dc = 0
  alter Vdnb dc = $&vsup
  dc Vvc $&v_lo $&v_hi $&v_dv
  wrdata up_{$code}.dat i(Vvc)

  * DN on
  alter Vup  dc = 0
  alter Vupb dc = $&vsup
  alter Vdn  dc = $&vsup
  alter Vdnb dc = 0
  dc Vvc $&v_lo $&v_hi $&v_dv
  wrdata dn_{$code}.dat i(Vvc)
end
.endc
.end
