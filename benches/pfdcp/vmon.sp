* pfdcp vmon: window monitor trip points, one seed
* ============================================================================
*  vmon.sp : monitor trip points of one mismatch seed
* ============================================================================
.param rsrc    = 1k
.param clogic  = 1f

vdd   vdd  0   {vdd}
ven   enx  0   {vdd}
Ren   enx  en  {rsrc}
vin   vin  0   {0.5*vdd}

* ---- mismatch copies ----
*@subckts

* ---- the seed's copy ----
*@copy
Xmon@  vin   en  lo@  hi@  vdd  0  vmon@
Clo@   lo@   0   {clogic}
Chi@   hi@   0   {clogic}
.save v(lo@) v(hi@)
*@end

.options rshunt=1e10 gmin=1e-10
.csparam vsweep = {vdd}
.control
set filetype=ascii
let lo_from = 0.04*vsweep
let lo_to   = 0.36*vsweep
let hi_from = 0.64*vsweep
let hi_to   = 0.96*vsweep
let step    = 0.0025*vsweep
dc vin $&lo_from $&lo_to $&step
write low.raw
dc vin $&hi_from $&hi_to $&step
write high.raw
.endc
.end
