* pfdcp holdover: the pump stopped, vctrl on leakage alone
* ============================================================================
*  holdover.sp : vctrl drift with the pump stopped
* ============================================================================
.param vc1     = {0.5*vdd}
.param vctl    = {0.5*vdd}
.param tsettle = 30n
.param thold   = 10u
.param rclk    = 200
.param rsrc    = 1k
.param clogic  = 1f
.param trim    = 8
.param tmax    = 100n

* The droop deck's end state: C1 at vc1, vctrl at vctl, pump_en low and the PFD held
* in reset. tsettle lets the filter share its charge between C1 and C2.

* ---- supplies and controls ----
vdd    vdd    0      {vdd}
vrst   rstx   0      {vdd}
Rrst   rstx   rst_n  {rsrc}
vpen   penx   0      0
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

* ---- clocks, stopped ----
vref   refx   0  0
Rref   refx   ref  {rclk}
vfb    fbx    0  0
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

.ic v(vf)={vctl} v(xlpf.n1)={vc1}
.save v(vctrl) v(xlpf.n1) i(vq)

* Nothing switches: the step is set by the truncation error, which lets it grow to
* tmax once the filter has shared its charge (R1 C2 under 4 ns). 100 ns holds the
* 10 us holdover to about 130 steps; at ss_hot a run at 5 ns (2000 steps) gave C1's
* settled level within 1 uV and the drift within 0.02 mV of 27.4 mV.
* A deep droop can leave vctrl below the monitor's lo trip, and the comparator then
* flips within the first nanosecond. chgtol as in the lock and droop decks cuts the step
* there: with the default, at ss and -40 C, trap rang on lo and the run stopped at 8.3 ns
* on "timestep too small" (node rst_n). At the three corners it moves C1's settled level
* by under 1 uV and the drift by under 0.03 mV.
.options method=trap rshunt=1e10 gmin=1e-10 chgtol=1e-16
.tran 1p {tsettle+thold} 0 {tmax}
.control
set filetype=ascii
run
write holdover.raw
.endc
.end
