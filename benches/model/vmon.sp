* model bench vmon: both monitor outputs over the whole control range
* ============================================================================
*  vmon.sp : window monitor thresholds
* ============================================================================
.param clogic   = 1f
.param dv       = {0.001*vdd}

vdd     vdd     0      {vdd}
ven     en      0      {vdd}
Vmv     mv      0      {0.5*vdd}
Xmon    mv      en     lo  hi  vdd  0  vmon
Clo     lo      0      {clogic}
Chi     hi      0      {clogic}

.options rshunt=1e10 gmin=1e-10
.csparam vsup   = {vdd}
.csparam step   = {dv}
.control
set filetype=ascii
dc Vmv 0 $&vsup $&step
wrdata mon.dat v(lo) v(hi)
.endc
.end
