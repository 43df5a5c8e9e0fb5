* liftring loop: the pump's bias current at a held control voltage
* ============================================================================
*  ibias.sp : the V-to-I's pump copy into the pump
* ============================================================================
.param vctrl   = 0.31
.param trim    = 8
.param rsrc    = 1k

* ---- supplies ----
Vvco  vdd_vco  0  {vdd}
Vcp   vdd_cp   0  {vdd}

* ---- controls ----
Ven     en_s     0  {vdd}
Vtrim4  trim4_s  0  {int(trim/16)%2*vdd}
Vtrim3  trim3_s  0  {int(trim/8)%2*vdd}
Vtrim2  trim2_s  0  {int(trim/4)%2*vdd}
Vtrim1  trim1_s  0  {int(trim/2)%2*vdd}
Vtrim0  trim0_s  0  {int(trim)%2*vdd}
Ren     en_s     en     {rsrc}
Rtrim4  trim4_s  trim4  {rsrc}
Rtrim3  trim3_s  trim3  {rsrc}
Rtrim2  trim2_s  trim2  {rsrc}
Rtrim1  trim1_s  trim1  {rsrc}
Rtrim0  trim0_s  trim0  {rsrc}
Vvc     vctrl    0      {vctrl}

* ---- V-to-I and the pump ----
* The pump is enabled with both switches off, its input fed through a 0 V meter.
Xvi     vctrl  en    itail  icpb  vdd_vco  0  vco_vi
Xbias   itail  vbp   vbn    vdd_vco  0  vco_bias
Vmeter  icpb   icpm  0
Xcp 0 vdd_cp 0 vdd_cp icpm trim4 trim3 trim2 trim1 trim0 en vctrl vdd_cp 0 cp

.options method=trap itl1=500 rshunt=1e10 gmin=1e-10
.op

.control
run
let ibias_a = i(vmeter)
print ibias_a
.endc
.end
