* ============================================================================
*  bias.sp : V-to-I and replica bias noise, referred to vctrl
* ============================================================================
.param vctrl_v  = 0.30      $ lock point, V

* the ring's bias as in the chip: V-to-I, replica bias, four stage tails on vbn and vbp
Vdd    vdd    0      {vdd}
Ven    en     0      {vdd}
Vvc    vctrl  0      dc {vctrl_v} ac 1
Xvi    vctrl en itail icpb vdd 0 vco_vi
Xbias  itail vbp vbn vdd 0 vco_bias
Ncpd   icpb icpb 0 0 nmos_lvt nfin=32 l=42n
Xsl0   vdd vbp slp0 sln0 vbp vbn vdd tail0 vco_stage
Xsl1   vdd vbp slp1 sln1 vbp vbn vdd 0 vco_stage
Xsl2   vdd vbp slp2 sln2 vbp vbn vdd 0 vco_stage
Xsl3   vdd vbp slp3 sln3 vbp vbn vdd 0 vco_stage

* one stage's tail current, read by a noiseless CCVS (1 V/A); inoise is then the noise
* voltage at vctrl that moves the ring's current as much
Vmeter tail0  0      0
Hsense iout   0      Vmeter 1

.options rshunt=1e10 gmin=1e-10
.control
set filetype=ascii
op
print i(Vmeter)
noise v(iout) Vvc dec 20 1e5 1e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
