* pfdcp window: one pump current across the control window, bias held
* ============================================================================
*  window.sp : pump current over the window, bias held
* ============================================================================
.param trim    = 8
.param up_on   = 1
.param rsrc    = 1k
.param vstep   = {0.01*vdd}

* ---- supplies and controls ----
vdd   vdd   0   {vdd}
ven   enx   0   {vdd}
Ren   enx   en  {rsrc}
vt4   t4    0   {int(trim/16)%2*vdd}
vt3   t3    0   {int(trim/8)%2*vdd}
vt2   t2    0   {int(trim/4)%2*vdd}
vt1   t1    0   {int(trim/2)%2*vdd}
vt0   t0    0   {int(trim)%2*vdd}

* UP on: upb and dn low; DN on: both high
vup   up    0   {up_on*vdd}
vupb  upb   0   {(1-up_on)*vdd}
vdn   dn    0   {(1-up_on)*vdd}
vdnb  dnb   0   {up_on*vdd}

* The V-to-I sees mid-window while the pump's output is swept, so ibias stays at
* its mid-window copy.
vmid  midx  0     {0.5*vdd}
Rmid  midx  vmid  {rsrc}
Xvi   vmid  en    itail  icp  vdd  0  vco_vi
Xbias itail vbp   vbn    vdd  0  vco_bias
Xcp   up    upb   dn     dnb  icp  t4  t3  t2  t1  t0  en  out  vdd  0  cp
vsw   out   0     {0.5*vdd}

* rshunt and gmin as in the model bench's pump run: one copy a deck, because six
* copies' operating point at ff_cold needed 7 min of gmin and source stepping
.options rshunt=1e10 gmin=1e-10
.dc vsw {vwin_lo} {vwin_hi+1e-6} {vstep}
.control
set filetype=ascii
run
wrdata window.dat i(vsw)
.endc
.end
