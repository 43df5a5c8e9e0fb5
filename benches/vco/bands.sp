* vco bands: band codes stepped through the control levels after en rises
* ============================================================================
*  bands.sp : band codes over the control window
* ============================================================================
.param rsrc    = 1k
.param edge    = 20p
* en rises in 100 ps because with 20 ps ff at -40 C stopped on 'timestep too small'
* while the V-to-I turned on
.param ten     = 50p
.param tenrise = 100p
.param tstop   = 42.66n
.param tmax    = 4.878p

* ---- schedule ----
* vctrl holds vk until ek, then reaches the next level at rk. A run of fewer
* levels puts its next change after tstop.
.param e1  = 7.05n        r1  = {e1+edge}     v1  = {0.40*vdd}
.param e2  = 9.5n         r2  = {e2+edge}     v2  = {0.30*vdd}
.param e3  = 11.8524n     r3  = {e3+edge}     v3  = {0.50*vdd}
.param e4  = 14.116n      r4  = {e4+edge}     v4  = {0.70*vdd}
.param e5  = 16.566n      r5  = {e5+edge}     v5  = {0.40*vdd}
.param e6  = 19.016n      r6  = {e6+edge}     v6  = {0.30*vdd}
.param e7  = 21.3684n     r7  = {e7+edge}     v7  = {0.50*vdd}
.param e8  = 23.632n      r8  = {e8+edge}     v8  = {0.70*vdd}
.param e9  = 26.082n      r9  = {e9+edge}     v9  = {0.40*vdd}
.param e10 = 28.532n      r10 = {e10+edge}    v10 = {0.30*vdd}
.param e11 = 30.8844n     r11 = {e11+edge}    v11 = {0.50*vdd}
.param e12 = 33.1481n     r12 = {e12+edge}    v12 = {0.70*vdd}
.param e13 = 35.5981n     r13 = {e13+edge}    v13 = {0.40*vdd}
.param e14 = 38.0481n     r14 = {e14+edge}    v14 = {0.30*vdd}
.param e15 = 40.4004n     r15 = {e15+edge}    v15 = {0.50*vdd}
.param e16 = {tstop+edge} r16 = {e16+edge}    v16 = {0.70*vdd}
.param v17 = {0.70*vdd}

* band code k takes over from code k-1 between atk and ink, a level's end
.param code1 = 0
.param code2 = 1   at2   = {e4}     in2   = {r4}
.param code3 = 2   at3   = {e8}     in3   = {r8}
.param code4 = 3   at4   = {e12}    in4   = {r12}

.include "../../netlist/vco.sp"

* ---- supplies and inputs ----
vdd    vdd    0      {vdd}
ven    enx    0      pwl(0 0 {ten} 0 {ten+tenrise} {vdd})
Ren    enx    en     {rsrc}
vvc    vcx    0      pwl(0 {v1}
+                     {e1} {v1} {r1} {v2}
+                     {e2} {v2} {r2} {v3}
+                     {e3} {v3} {r3} {v4}
+                     {e4} {v4} {r4} {v5}
+                     {e5} {v5} {r5} {v6}
+                     {e6} {v6} {r6} {v7}
+                     {e7} {v7} {r7} {v8}
+                     {e8} {v8} {r8} {v9}
+                     {e9} {v9} {r9} {v10}
+                     {e10} {v10} {r10} {v11}
+                     {e11} {v11} {r11} {v12}
+                     {e12} {v12} {r12} {v13}
+                     {e13} {v13} {r13} {v14}
+                     {e14} {v14} {r14} {v15}
+                     {e15} {v15} {r15} {v16}
+                     {e16} {v16} {r16} {v17})
Rvc    vcx    vctrl  {rsrc}
vband3 band3x 0      pwl(0 {int(code1/8)%2*vdd}
+                     {at2} {int(code1/8)%2*vdd} {in2} {int(code2/8)%2*vdd}
+                     {at3} {int(code2/8)%2*vdd} {in3} {int(code3/8)%2*vdd}
+                     {at4} {int(code3/8)%2*vdd} {in4} {int(code4/8)%2*vdd})
Rband3 band3x band3  {rsrc}
vband2 band2x 0      pwl(0 {int(code1/4)%2*vdd}
+                     {at2} {int(code1/4)%2*vdd} {in2} {int(code2/4)%2*vdd}
+                     {at3} {int(code2/4)%2*vdd} {in3} {int(code3/4)%2*vdd}
+                     {at4} {int(code3/4)%2*vdd} {in4} {int(code4/4)%2*vdd})
Rband2 band2x band2  {rsrc}
vband1 band1x 0      pwl(0 {int(code1/2)%2*vdd}
+                     {at2} {int(code1/2)%2*vdd} {in2} {int(code2/2)%2*vdd}
+                     {at3} {int(code2/2)%2*vdd} {in3} {int(code3/2)%2*vdd}
+                     {at4} {int(code3/2)%2*vdd} {in4} {int(code4/2)%2*vdd})
Rband1 band1x band1  {rsrc}
vband0 band0x 0      pwl(0 {int(code1)%2*vdd}
+                     {at2} {int(code1)%2*vdd} {in2} {int(code2)%2*vdd}
+                     {at3} {int(code2)%2*vdd} {in3} {int(code3)%2*vdd}
+                     {at4} {int(code3)%2*vdd} {in4} {int(code4)%2*vdd})
Rband0 band0x band0  {rsrc}

* ---- ring under test ----
* itail_cp into an NMOS diode like the pump's input diode (16 x 2 fins, l = 42 nm)
vicp   itail_cp icpd 0
Ncpd   icpd   icpd   0  0  nmos_lvt  nfin=32  l=42n
Xvco   vctrl  en  band3  band2  band1  band0  ckp  ckn  itail_cp  vdd  0  vco

* ---- ring loads ----
* two d2s (divider and output buffer) on their own supply, each loaded by its next
* stage's input (div2 clock, obuf first inverter), estimated
vddl   vddl   0      {vdd}
Xd1    ckp    ckn    dout1  vddl  0  d2s
Xd2    ckp    ckn    dout2  vddl  0  d2s
Cdo1   dout1  0      {0.5f*cscale}
Cdo2   dout2  0      {0.5f*cscale}

* 100 pS from every node to ground (70 pA at VDD, against microamps in every branch)
* and gmin let the operating point with en = 0 converge at ff and -40 C, where the
* ring and bank nodes are held only by leakage
.options method=trap rshunt=1e10 gmin=1e-10
.save v(ckp) v(ckn) i(vdd) i(vicp)
.tran {tmax} {tstop} 0 {tmax}
.control
set filetype=ascii
run
write wave.raw v(ckp) v(ckn) i(vdd) i(vicp)
.endc
.end
