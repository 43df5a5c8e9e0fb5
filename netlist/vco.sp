* ============================================================================
*  vco.sp : four-stage ring with banks, and the biased VCO
* ============================================================================
* Stage k takes stage k-1's outputs; the last stage's outputs feed the first
* crossed (the ring's inversion). ckp and ckn are the last stage's outputs.
* The top uses ring with its bias from loopctl; the vco bench uses vco.
.subckt ring band3 band2 band1 band0 ckp ckn vbp vbn vdd vss
Xs0 ckn ckp p0  n0  vbp vbn vdd vss vco_stage
Xs1 p0  n0  p1  n1  vbp vbn vdd vss vco_stage
Xs2 p1  n1  p2  n2  vbp vbn vdd vss vco_stage
Xs3 p2  n2  ckp ckn vbp vbn vdd vss vco_stage
Xb0 p0  n0  band3 band2 band1 band0 vdd vss capbank
Xb1 p1  n1  band3 band2 band1 band0 vdd vss capbank
Xb2 p2  n2  band3 band2 band1 band0 vdd vss capbank
Xb3 ckp ckn band3 band2 band1 band0 vdd vss capbank
.ends ring

.subckt vco vctrl en band3 band2 band1 band0 ckp ckn itail_cp vdd vss
Xvi   vctrl en itail itail_cp vdd vss vco_vi
Xbias itail vbp vbn vdd vss vco_bias
Xring band3 band2 band1 band0 ckp ckn vbp vbn vdd vss ring
.ends vco
