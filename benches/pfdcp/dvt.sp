* pfdcp dvt: delvtrand moves a device
* ============================================================================
*  dvt.sp : one device with and without delvtrand
* ============================================================================
.param shift = 0.015

vd    d    0  {0.5*vdd}
vg    g    0  {0.5*vdd}
Nnom  d    g  0  0  nmos_lvt  nfin=2  l=42n
vd2   d2   0  {0.5*vdd}
Nlow  d2   g  0  0  nmos_lvt  nfin=2  l=42n  delvtrand={shift}

.op
.control
run
let i_nom = -i(vd)
let i_shift = -i(vd2)
print i_nom i_shift
.endc
.end
