* ============================================================================
*  pump.sp : pump output noise, UP and DN on, at the lock point
* ============================================================================
.param vctrl_v  = 0.30      $ lock point, V
.param trim4_b  = 0
.param trim3_b  = 1
.param trim2_b  = 0
.param trim1_b  = 0
.param trim0_b  = 0

* bias from the V-to-I and the replica bias, ring stages static
Vdd    vdd    0      {vdd}
Ven    en     0      {vdd}
Vbias  vcb    0      {vctrl_v}
Xvi    vcb en itail icpb vdd 0 vco_vi
Xbias  itail vbp vbn vdd 0 vco_bias
Xsl0   vdd vbp slp0 sln0 vbp vbn vdd 0 vco_stage
Xsl1   vdd vbp slp1 sln1 vbp vbn vdd 0 vco_stage
Xsl2   vdd vbp slp2 sln2 vbp vbn vdd 0 vco_stage
Xsl3   vdd vbp slp3 sln3 vbp vbn vdd 0 vco_stage

* both sources on, as in the reset pulse
Vup    up     0      {vdd}
Vupb   upb    0      0
Vdn    dn     0      {vdd}
Vdnb   dnb    0      0
Vt4    trim4  0      {trim4_b*vdd}
Vt3    trim3  0      {trim3_b*vdd}
Vt2    trim2  0      {trim2_b*vdd}
Vt1    trim1  0      {trim1_b*vdd}
Vt0    trim0  0      {trim0_b*vdd}
Xcp    up upb dn dnb icpb trim4 trim3 trim2 trim1 trim0 en vout vdd 0 cp

* output held at the lock point; its noise current read by a noiseless CCVS (1 V/A)
Vout   vouts  0      dc {vctrl_v} ac 1
Vmeter vout   vouts  0
Hsense iout   0      Vmeter 1

.options rshunt=1e10 gmin=1e-10
.control
set filetype=ascii
op
print i(Vmeter)
noise v(iout) Vout dec 5 1e5 1e9
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
