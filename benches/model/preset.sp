* model bench preset: current into a source near each held level
* ============================================================================
*  preset.sp : preset levels and source resistance
* ============================================================================
.param lo_from  = {0.30*vdd}
.param lo_to    = {0.50*vdd}
.param hi_from  = {0.60*vdd}
.param hi_to    = {0.80*vdd}
.param dv       = {0.002*vdd}

vdd     vdd     0      {vdd}
Vpv     pv      0      {0.4*vdd}
Vhold   hold    0      {vdd}
Vhsel   hsel    0      0
Xpre    hold    hsel   pv  vdd  0  vpreset

.options rshunt=1e10 gmin=1e-10
.csparam vsup   = {vdd}
.csparam lo_a   = {lo_from}
.csparam lo_b   = {lo_to}
.csparam hi_a   = {hi_from}
.csparam hi_b   = {hi_to}
.csparam step   = {dv}
.control
set filetype=ascii
dc Vpv $&lo_a $&lo_b $&step
wrdata pre_lo.dat i(Vpv)
alter Vhsel dc = $&vsup
dc Vpv $&hi_a $&hi_b $&step
wrdata pre_hi.dat i(Vpv)
.endc
.end
