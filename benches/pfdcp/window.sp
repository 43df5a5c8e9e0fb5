* pfdcp window: UP and DN currents across the control window, bias held
* ============================================================================
*  window.sp : pump currents over the window, bias held
* ============================================================================
.param trim_a  = 0
.param trim_b  = 8
.param trim_c  = 31
.param rsrc    = 1k
.param vstep   = {0.01*vdd}

* ---- supplies and controls ----
vdd   vdd    0  {vdd}
ven   enx    0  {vdd}
Ren   enx    en {rsrc}
vhi   hix    0  {vdd}
vlo   lox    0  0

* The V-to-I sees mid-window while the pump's output is swept, so ibias stays at
* its mid-window copy.
vmid  midx   0    {0.5*vdd}
Rmid  midx   vmid {rsrc}

* swept pump output, one ammeter a copy
vsw   vsw    0  {0.5*vdd}

* ---- trim bits of the three codes ----
vta4  ta4  0  {int(trim_a/16)%2*vdd}
vta3  ta3  0  {int(trim_a/8)%2*vdd}
vta2  ta2  0  {int(trim_a/4)%2*vdd}
vta1  ta1  0  {int(trim_a/2)%2*vdd}
vta0  ta0  0  {int(trim_a)%2*vdd}
vtb4  tb4  0  {int(trim_b/16)%2*vdd}
vtb3  tb3  0  {int(trim_b/8)%2*vdd}
vtb2  tb2  0  {int(trim_b/4)%2*vdd}
vtb1  tb1  0  {int(trim_b/2)%2*vdd}
vtb0  tb0  0  {int(trim_b)%2*vdd}
vtc4  tc4  0  {int(trim_c/16)%2*vdd}
vtc3  tc3  0  {int(trim_c/8)%2*vdd}
vtc2  tc2  0  {int(trim_c/4)%2*vdd}
vtc1  tc1  0  {int(trim_c/2)%2*vdd}
vtc0  tc0  0  {int(trim_c)%2*vdd}

* ---- UP on: upb low, dn low ----
Xviua  vmid en itua icua vdd 0 vco_vi
Xbiua  itua bpua bnua vdd 0 vco_bias
Xcpua  hix lox lox hix icua ta4 ta3 ta2 ta1 ta0 en oua vdd 0 cp
Vmua   vsw oua 0
Xviub  vmid en itub icub vdd 0 vco_vi
Xbiub  itub bpub bnub vdd 0 vco_bias
Xcpub  hix lox lox hix icub tb4 tb3 tb2 tb1 tb0 en oub vdd 0 cp
Vmub   vsw oub 0
Xviuc  vmid en ituc icuc vdd 0 vco_vi
Xbiuc  ituc bpuc bnuc vdd 0 vco_bias
Xcpuc  hix lox lox hix icuc tc4 tc3 tc2 tc1 tc0 en ouc vdd 0 cp
Vmuc   vsw ouc 0

* ---- DN on: upb high, dn high ----
Xvida  vmid en itda icda vdd 0 vco_vi
Xbida  itda bpda bnda vdd 0 vco_bias
Xcpda  lox hix hix lox icda ta4 ta3 ta2 ta1 ta0 en oda vdd 0 cp
Vmda   vsw oda 0
Xvidb  vmid en itdb icdb vdd 0 vco_vi
Xbidb  itdb bpdb bndb vdd 0 vco_bias
Xcpdb  lox hix hix lox icdb tb4 tb3 tb2 tb1 tb0 en odb vdd 0 cp
Vmdb   vsw odb 0
Xvidc  vmid en itdc icdc vdd 0 vco_vi
Xbidc  itdc bpdc bndc vdd 0 vco_bias
Xcpdc  lox hix hix lox icdc tc4 tc3 tc2 tc1 tc0 en odc vdd 0 cp
Vmdc   vsw odc 0

* rshunt and gmin as in the model bench's pump run
.options klu rshunt=1e10 gmin=1e-10
.dc vsw {vwin_lo} {vwin_hi+1e-6} {vstep}
.control
set filetype=ascii
run
wrdata window.dat i(Vmua) i(Vmub) i(Vmuc) i(Vmda) i(Vmdb) i(Vmdc)
.endc
.end
