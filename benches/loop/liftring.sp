* liftring loop: every block on transistors from reset, the reference placed at a pause
* ============================================================================
*  liftring.sp : the whole loop on transistors, with a phase step
* ============================================================================
.param band    = 8
.param trim    = 8
.param m1      = 0
.param m0      = 1
.param vstart  = 0.31
.param lead    = 40p
.param cycles  = 10
.param kpump   = 6
.param tpause  = 14n
.param tdrift  = 5n
.param tmax    = 2.5p
.param tref    = 4n
.param edge    = 20p
.param trst    = 0.1n
.param rstedge = 100p
.param rclk    = 200
.param rsrc    = 1k
.param clogic  = 1f
.param croot   = 20f

.include ../../netlist/vco.sp
.include ../../netlist/loopctl.sp
.include ../../netlist/liftring.sp

* ---- supplies ----
* vdd_log has no load here. It stays, and the lines keep their order, because the deck
* the recorded figures came from had them: reordered, the free-running ring moved by
* 18 ppm and the pump's offset fit by 0.4 ps.
Vvco   vdd_vco   0  {vdd}
Vcp    vdd_cp    0  {vdd}
Vdiv   vdd_div   0  {vdd}
Vobuf  vdd_obuf  0  {vdd}
Vlog   vdd_log   0  {vdd}

* ---- reference ----
* A lone edge and the regular reference in series, both held off here and placed at
* the pause from fb's own edges.
Vrefa  refa   0     pwl(0 0 1 0)
Vrefb  ref_s  refa  pulse(0 {vdd} 1 {edge} {edge} {tref/2-edge} {tref})
Rref   ref_s  ref   {rclk}

* ---- controls ----
Vrst_n    rst_n_s    0        pwl(0 0 {trst} 0 {trst+rstedge} {vdd})
Rrst_n    rst_n_s    rst_n    {rsrc}
Vband3    band3_s    0        {int(band/8)%2*vdd}
Rband3    band3_s    band3    {rsrc}
Vband2    band2_s    0        {int(band/4)%2*vdd}
Rband2    band2_s    band2    {rsrc}
Vband1    band1_s    0        {int(band/2)%2*vdd}
Rband1    band1_s    band1    {rsrc}
Vband0    band0_s    0        {int(band)%2*vdd}
Rband0    band0_s    band0    {rsrc}
Vtrim4    trim4_s    0        {int(trim/16)%2*vdd}
Rtrim4    trim4_s    trim4    {rsrc}
Vtrim3    trim3_s    0        {int(trim/8)%2*vdd}
Rtrim3    trim3_s    trim3    {rsrc}
Vtrim2    trim2_s    0        {int(trim/4)%2*vdd}
Rtrim2    trim2_s    trim2    {rsrc}
Vtrim1    trim1_s    0        {int(trim/2)%2*vdd}
Rtrim1    trim1_s    trim1    {rsrc}
Vtrim0    trim0_s    0        {int(trim)%2*vdd}
Rtrim0    trim0_s    trim0    {rsrc}
Vm1       m1_s       0        {m1*vdd}
Rm1       m1_s       m1       {rsrc}
Vm0       m0_s       0        {m0*vdd}
Rm0       m0_s       m0       {rsrc}
Vhold     hold_s     0        0
Rhold     hold_s     hold     {rsrc}
Vhsel     hsel_s     0        0
Rhsel     hsel_s     hsel     {rsrc}
Vpump_en  pump_en_s  0        pwl(0 0 1 0)
Rpump_en  pump_en_s  pump_en  {rsrc}

* ---- the loop and its loads ----
Xl ref rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 m1 m0 hold hsel
+ pump_en lo hi fb vctrl clk_out vdd_vco vdd_cp vdd_div vdd_obuf 0 liftring
Clo    lo       0  {clogic*cscale}
Chi    hi       0  {clogic*cscale}
Cfbl   fb       0  {clogic*cscale}
Croot  clk_out  0  {croot*cscale}

* The reset is held through the operating point and the filter starts charged, with the
* preset off and the pump disabled.
.ic v(vctrl)={vstart} v(xl.xctl.xlpf.n1)={vstart}
.save v(ref) v(fb) v(xl.ckp) v(xl.ckn) v(vctrl) v(xl.xctl.xlpf.n1) i(vvco) i(vcp) i(vdiv) i(vobuf)
.save v(xl.xctl.up) v(xl.xctl.dn) v(xl.xctl.icpb)

* rshunt puts 100 pS on every node: the operating point with reset held then converges
* at ff_cold, where the bank's MOS capacitors (source, drain and bulk on one node) leave
* it singular. 35 pA on vctrl is 0.04% of the preset's 100 nA leakage budget. No KLU,
* because the operating point at ss_hot fails under it.
.options method=trap itl1=500 rshunt=1e10 gmin=1e-10
.tran 0.1p {tpause + (kpump + cycles + 2.5)*tref} 0 {tmax}

.csparam vhigh  = {vdd}
.csparam vhalf  = {vdd/2}
.csparam tpause = {tpause}
.csparam tdrift = {tdrift}
.csparam tref   = {tref}
.csparam edge   = {edge}
.csparam lead   = {lead}
.csparam kpump  = {kpump}

.control
set filetype=ascii
stop when time = $&tpause
run

* ---- reference placement ----
* fb's period comes from its free-running edges since tdrift, and f1 is the first fb
* edge after the pause. The PFD is held reset until the pump's enable, so fb's edges so
* far leave no state. One lone reference edge comes at f1 + P/4 (it cleared a latched DN
* before the PFD had its enable, and is kept so the run matches its recorded figures),
* the pump is enabled at f1 + P/2, and the regular reference starts in phase with fb one
* period after f1.
meas tran fb_last when v(fb)=$&vhalf rise=last
meas tran fb_from when v(fb)=$&vhalf rise=1 from=$&tdrift
let fb_count  = floor((fb_last - fb_from)/tref + 0.5)
let fb_period = (fb_last - fb_from)/fb_count
let f1        = fb_last + fb_period
let ta0       = f1 + fb_period/4 - edge/2
let ta1       = ta0 + edge
let ta2       = ta0 + tref/4
let ta3       = ta2 + edge
let t_pump    = f1 + fb_period/2
let t_pump1   = t_pump + edge
let t_ref0    = f1 + fb_period
let tb        = t_ref0 - edge/2
let width     = tref/2 - edge
alter @vrefa[pwl] = [ 0 0 $&ta0 0 $&ta1 $&vhigh $&ta2 $&vhigh $&ta3 0 ]
alter @vrefb[pulse] = [ 0 $&vhigh $&tb $&edge $&edge $&width $&tref ]
alter @vpump_en[pwl] = [ 0 0 $&t_pump 0 $&t_pump1 $&vhigh ]

* ---- phase step ----
* After kpump cycles with the pump on and the reference in phase, the reference moves
* lead earlier, the pause falling 0.3 of a cycle before the first moved edge.
let t_edge  = t_ref0 + kpump*tref - lead
let t_step  = t_ref0 + (kpump - 1)*tref + 0.7*tref
let tb_step = tb - lead
stop when time = $&t_step
resume
alter @vrefb[pulse] = [ 0 $&vhigh $&tb_step $&edge $&edge $&width $&tref ]
resume

print fb_period t_pump t_ref0 t_edge t_step
wrdata w.dat v(ref) v(fb) v(xl.ckp) v(xl.ckn) v(vctrl) v(xl.xctl.xlpf.n1) i(vvco) i(vcp) i(vdiv) i(vobuf)
wrdata pfd.dat v(xl.xctl.up) v(xl.xctl.dn) v(xl.xctl.icpb)
.endc
.end
