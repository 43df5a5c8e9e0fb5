* pfdcp lock: PFD, pump and filter at lock, a copy for each seed of the deck
* ============================================================================
*  lock.sp : PFD and pump at lock over the mismatch seeds
* ============================================================================
.param tref    = 4n
.param tfirst  = 1n
.param edge    = 20p
.param rclk    = 200
.param rsrc    = 1k
.param clogic  = 1f
.param vlock   = {0.5*vdd}
.param trim    = 8
.param tstop   = 20n
.param tmax    = 200p

* ---- supplies and controls ----
vdd    vdd    0      {vdd}
ven    enx    0      {vdd}
Ren    enx    en     {rsrc}
vhold  holdx  0      0
Rhold  holdx  hold   {rsrc}
vhsel  hselx  0      0
Rhsel  hselx  hsel   {rsrc}
vt4    t4x    0      {int(trim/16)%2*vdd}
vt3    t3x    0      {int(trim/8)%2*vdd}
vt2    t2x    0      {int(trim/4)%2*vdd}
vt1    t1x    0      {int(trim/2)%2*vdd}
vt0    t0x    0      {int(trim)%2*vdd}
Rt4    t4x    trim4  {rsrc}
Rt3    t3x    trim3  {rsrc}
Rt2    t2x    trim2  {rsrc}
Rt1    t1x    trim1  {rsrc}
Rt0    t0x    trim0  {rsrc}

* reference, shared; each copy has its own source resistance and fb source
vref   refx   0  pulse(0 {vdd} {tfirst-edge/2} {edge} {edge} {tref/2-edge} {tref})

* ---- mismatch copies ----
*@subckts

* ---- a copy for each seed ----
* The preset is present and off, the monitor and the V-to-I load vctrl as in the
* loop, and vq carries every charge into the filter.
*@copy
Rref@   refx     ref@     {rclk}
vfb@    fbx@     0        pwl(@fbpwl@)
Rfb@    fbx@     fb@      {rclk}
Xpfd@   ref@     fb@      up@  upb@  dn@  dnb@  en   vdd  0  pfd@
Xcp@    up@      upb@     dn@  dnb@  icp@  trim4  trim3  trim2  trim1  trim0  en  vctrl@  vdd  0  cp@
vq@     vctrl@   vf@      0
Xlpf@   vf@      0        lpf
Xpre@   hold     hsel     vctrl@  vdd  0  vpreset@
Xmon@   vctrl@   en       lo@     hi@  vdd  0  vmon@
Clo@    lo@      0        {clogic}
Chi@    hi@      0        {clogic}
Xvi@    vctrl@   en       itail@  icp@  vdd  0  vco_vi@
Xbias@  itail@   vbp@     vbn@    vdd   0  vco_bias@
* The operating point starts the PFD reset, so the first comparison counts.
.ic v(vf@)={vlock} v(xlpf@.n1)={vlock} v(xpfd@.qu)=0 v(xpfd@.qd)=0
.save i(vq@) v(vctrl@) v(up@) v(dn@)
*@end

* rshunt and gmin: the operating point converges at ff and -40 C. No KLU: with it
* one seed's operating point at ss_hot came out with a supply current of 1e16 A.
* chgtol is set 100 times below its default because the default let 20 ps steps
* cross the PFD's edges, which moved a zero-charge offset by up to 5 ps. With it the
* step follows the edges and grows to tmax between them. Gmin stepping failed here
* every time and cost 2 s a run, so the operating point goes to source stepping. With
* the PFD's stops about half the decks at ss and -40 C found none that way, so the bench
* then runs such a deck again with gmin stepping first.
.options method=trap rshunt=1e10 gmin=1e-10 chgtol=1e-16 gminsteps=0 noopiter
.tran 1p {tstop} 0 {tmax}
.control
set filetype=ascii
run
write lock.raw
.endc
.end
