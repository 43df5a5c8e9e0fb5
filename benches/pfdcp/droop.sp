* pfdcp droop: reference lost while locked, DN on until the pump stops
* ============================================================================
*  droop.sp : DN after a lost reference, up to the pump's stop
* ============================================================================
.param tref    = 4n
.param tfirst  = 1n
.param locked  = 1
.param detect  = 3
.param tstop   = 14n
.param tend    = 1n
.param toff    = 0
.param refhigh = 0
.param edge    = 20p
.param rclk    = 200
.param rsrc    = 1k
.param clogic  = 1f
.param vlock   = {0.5*vdd}
.param trim    = 8
.param tmax    = 200p

* ---- edges ----
* ref and fb run together for `locked` comparisons, then ref stops after its edge at
* tlast, low, or high with refhigh = 1 (its last fall cancelled by vrefh). The logic's
* fb-domain detector drops pump_en on the `detect`-th fb edge after that edge, the
* latest the architecture allows with a synchroniser. DN slows the ring in the chip, so
* the drop is placed at tstop, the logic's latest measured time rounded up, not at
* detect reference periods. The first fb edge after tlast comes one reference period
* later, before DN has acted, and from there the fb periods are spread evenly up to the
* drop (tslow each, high for half of it). The PFD's own stop ends DN at fb's first fall
* after that edge when ref stopped low, and at fb's next rise when it stopped high. The
* run ends tend after the drop, with the pump's legs off, and the holdover deck goes on
* from there.
.param tlast   = {tfirst+(locked-1)*tref}
.param tdrop   = {tlast+tstop}
.param tslow   = {(tstop-tref)/(detect-1)}

* ---- supplies and controls ----
vdd    vdd    0      {vdd}
vrst   rstx   0      {vdd}
Rrst   rstx   rst_n  {rsrc}
vpen   penx   0      pwl(0 {vdd} {tdrop-edge/2} {vdd} {tdrop+edge/2} 0)
Rpen   penx   pump_en  {rsrc}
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

* ---- clocks ----
vref   refx   refy  pulse(0 {vdd} {tfirst-edge/2} {edge} {edge} {tref/2-edge} {tref} {locked})
vrefh  refy   0     pwl(0 0 {tlast+tref/2-edge/2} 0 {tlast+tref/2+edge/2} {refhigh*vdd})
Rref   refx   ref  {rclk}
vfb    fbx    fby  pulse(0 {vdd} {tfirst+toff-edge/2} {edge} {edge} {tref/2-edge} {tref} {locked})
vfbs   fby    0    pulse(0 {vdd} {tlast+tref+toff-edge/2} {edge} {edge} {tslow/2-edge} {tslow} {detect})
Rfb    fbx    fb   {rclk}

* ---- loop control, wired as in loopctl ----
Xpfd   ref    fb     up     upb    dn     dnb    pump_en  vdd  0  pfd
Xcp    up     upb    dn     dnb    icp    trim4  trim3  trim2  trim1  trim0  pump_en  vctrl  vdd  0  cp
vq     vctrl  vf     0
Xlpf   vf     0      lpf
Xpre   hold   hsel   vctrl  vdd    0      vpreset
Xmon   vctrl  rst_n  lo     hi     vdd    0  vmon
Clo    lo     0      {clogic}
Chi    hi     0      {clogic}
Xvi    vctrl  rst_n  itail  icp    vdd    0  vco_vi
Xbias  itail  vbp    vbn    vdd    0      vco_bias
Xsl0   vdd    vbp    slp0   sln0   vbp    vbn    vdd  0  vco_stage
Xsl1   vdd    vbp    slp1   sln1   vbp    vbn    vdd  0  vco_stage
Xsl2   vdd    vbp    slp2   sln2   vbp    vbn    vdd  0  vco_stage
Xsl3   vdd    vbp    slp3   sln3   vbp    vbn    vdd  0  vco_stage

.ic v(vf)={vlock} v(xlpf.n1)={vlock} v(xpfd.qu)=0 v(xpfd.qd)=0
.save v(vctrl) v(xlpf.n1) v(up) v(dn) v(ref) v(fb) v(pump_en) i(vq)

* rshunt, gmin and chgtol as in the lock deck. The bench limits the step to 200 ps, and
* to 100 and then 50 ps after a stop on "timestep too small". With the default chgtol
* the deck stopped at ff_cold at 20 and 10 ps (node rst_n at a clock edge).
.options method=trap rshunt=1e10 gmin=1e-10 chgtol=1e-16
.tran 1p {tdrop+tend} 0 {tmax}
.control
set filetype=ascii
run
write droop.raw
.endc
.end
