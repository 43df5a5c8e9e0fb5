* liftring loop run (i): loopctl on transistors, ring and dividers behavioural
* ============================================================================
*  settle.sp : the settling run from a reference lead
* ============================================================================
.param trim    = 8
.param vset    = 0.31
.param f0      = 4e9
.param k1      = 3.76e9
.param k2      = -5e9
.param n       = 16
.param td      = 86p
.param lead    = 0.4n
.param tstop   = 320n
.param tmax    = 5p
.param window  = 16
.param hold    = 8
.param ppstop  = 9p
.param meanmax = 100p
.param fdivmax = 1e-3
.param fref    = 250meg
.param tref    = {1/fref}
.param tdelay  = 1.2n
.param edge    = 20p
.param rclk    = 200
.param rsrc    = 1k
.param clogic  = 1f

* fb's phase at t = 0 in reference cycles, wrapped to [-0.5, 0.5): the reference's first
* edge leads fb's by lead
.param phase   = {-fref*(tdelay + edge/2 + lead - td)}
.param ph0     = {phase - floor(phase + 0.5)}

.include ../../netlist/loopctl.sp
.include ../behav/vco_ph.sp
.include ../behav/div_ph.sp

* ---- supplies ----
Vvco  vdd_vco  0  {vdd}
Vcp   vdd_cp   0  {vdd}
Vlog  vdd_log  0  {vdd}

* ---- reference ----
* ref and fb are both low at t = 0, so the PFD's operating point is its idle state.
Vref  ref_s  0    pulse(0 {vdd} {tdelay} {edge} {edge} {tref/2-edge} {tref})
Rref  ref_s  ref  {rclk}

* ---- controls ----
* Out of reset from the start: the bias is settled in the operating point, as it is at
* the end of the sequencer's 32-cycle bias settle.
Vrst_n    rst_n_s    0  {vdd}
Vtrim4    trim4_s    0  {int(trim/16)%2*vdd}
Vtrim3    trim3_s    0  {int(trim/8)%2*vdd}
Vtrim2    trim2_s    0  {int(trim/4)%2*vdd}
Vtrim1    trim1_s    0  {int(trim/2)%2*vdd}
Vtrim0    trim0_s    0  {int(trim)%2*vdd}
Vhold     hold_s     0  0
Vhsel     hsel_s     0  0
Vpump_en  pump_en_s  0  {vdd}
Rrst_n    rst_n_s    rst_n    {rsrc}
Rtrim4    trim4_s    trim4    {rsrc}
Rtrim3    trim3_s    trim3    {rsrc}
Rtrim2    trim2_s    trim2    {rsrc}
Rtrim1    trim1_s    trim1    {rsrc}
Rtrim0    trim0_s    trim0    {rsrc}
Rhold     hold_s     hold     {rsrc}
Rhsel     hsel_s     hsel     {rsrc}
Rpump_en  pump_en_s  pump_en  {rsrc}

* ---- loop control on transistors ----
Xctl ref fb rst_n trim4 trim3 trim2 trim1 trim0 hold hsel pump_en lo hi vctrl vbp vbn
+ vdd_vco vdd_cp 0 loopctl
Clo   lo  0  {clogic*cscale}
Chi   hi  0  {clogic*cscale}
Cfbl  fb  0  {clogic*cscale}

* The ring's four stages load the bias lines. They are held static, as the ring itself
* is behavioural.
Xsl0 vdd_vco vbp slp0 sln0 vbp vbn vdd_vco 0 vco_stage
Xsl1 vdd_vco vbp slp1 sln1 vbp vbn vdd_vco 0 vco_stage
Xsl2 vdd_vco vbp slp2 sln2 vbp vbn vdd_vco 0 vco_stage
Xsl3 vdd_vco vbp slp3 sln3 vbp vbn vdd_vco 0 vco_stage

* ---- ring and dividers, fitted at the corner ----
Xv  vctrl  ph  0        vco_ph  f0={f0} k1={k1} k2={k2} v0={vset} n={n} fref={fref}
Xd  ph     fb  vdd_log  0       div_ph  td={td} fref={fref}

.ic v(vctrl)={vset} v(xctl.xlpf.n1)={vset} v(ph)={ph0}
.save v(ref) v(fb) v(vctrl) v(ph) v(xctl.up) v(xctl.dn)

.options method=trap itl1=500 rshunt=1e10 gmin=1e-10
.tran 0.1p {tstop} 0 {tmax}

.csparam vhalf   = {vdd/2}
.csparam tref    = {tref}
.csparam tstop   = {tstop}
.csparam window  = {window}
.csparam hold    = {hold}
.csparam ppstop  = {ppstop}
.csparam meanmax = {meanmax}
.csparam fdivmax = {fdivmax}
.csparam tcheck  = {tdelay + (window + 0.75)*tref}

.control
set filetype=ascii

* ---- run until lock holds ----
* Each cycle from the first full window on, the last `window` comparisons are taken from
* ref's and fb's edges, and the run stops once they have met the lock test at `hold`
* checks in a row. At ss_hot the undershoot's flat trough met it at two checks, with a
* mean of -60 ps against the settled -23 ps. ppstop is a picosecond inside the 10 ps, so that
* the script's own verdict from the written waveform agrees. A loop that never gets
* there runs to tstop.
let t_next = tcheck
let held = 0
let done = 0
stop when time = $&t_next
run
while done = 0
  meas tran ref_last when v(ref)=$&vhalf rise=last
  let pe_max = -1
  let pe_min = 1
  let pe_sum = 0
  let found = 1
  let k = 0
  while k < window
    let t_ref = ref_last - k*tref
    let t_from = t_ref - tref/2
    let t_fb = -1
    meas tran t_fb when v(fb)=$&vhalf rise=1 from=$&t_from
    if t_fb < 0
      let found = 0
    end
    if k = 0
      let fb_last = t_fb
    end
    let pe = t_fb - t_ref
    if pe > pe_max
      let pe_max = pe
    end
    if pe < pe_min
      let pe_min = pe
    end
    let pe_sum = pe_sum + pe
    let k = k + 1
  end
  let pe_mean = pe_sum/window
  let fdiv_err = (fb_last - t_fb)/((window - 1)*tref) - 1
  if found = 1 & pe_max - pe_min <= ppstop & abs(pe_mean) <= meanmax & abs(fdiv_err) <= fdivmax
    let held = held + 1
  else
    let held = 0
  end
  if held >= hold
    let done = 1
  else
    let t_next = t_next + tref
    if t_next >= tstop
      let done = 2
    else
      stop when time = $&t_next
      resume
    end
  end
end
if done = 2
  resume
end
let t_end = t_next
if done = 1
  let t_stopped = t_next
  print t_stopped
end
if done = 2
  let t_end = tstop
end
print t_end

wrdata w.dat v(ref) v(fb) v(vctrl) v(ph)
wrdata pfd.dat v(xctl.up) v(xctl.dn)
.endc
.end
