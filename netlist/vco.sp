* vco: the ring of four vco_stage with a capbank on each, vco_bias and vco_vi
* status: first cut ready
* The level above the leaves: .include-d by benches after $SIGNOFF_NETLIST; it
* includes nothing. Each leaf loads its own output ports with {cwire}.
* Stage k takes stage k-1's outputs; the last stage's outputs feed the first
* stage crossed (the ring's inversion). ckp/ckn are the last stage's outputs.
.subckt vco vctrl en band3 band2 band1 band0 ckp ckn itail_cp vdd vss
Xvi vctrl en itail itail_cp vdd vss vco_vi
Xbias itail vbp vbn vdd vss vco_bias
Xs0 ckn ckp p0 n0 vbp vbn vdd vss vco_stage
Xs1 p0 n0 p1 n1 vbp vbn vdd vss vco_stage
Xs2 p1 n1 p2 n2 vbp vbn vdd vss vco_stage
Xs3 p2 n2 ckp ckn vbp vbn vdd vss vco_stage
Xb0 p0 n0 band3 band2 band1 band0 vdd vss capbank
Xb1 p1 n1 band3 band2 band1 band0 vdd vss capbank
Xb2 p2 n2 band3 band2 band1 band0 vdd vss capbank
Xb3 ckp ckn band3 band2 band1 band0 vdd vss capbank
.ends vco
