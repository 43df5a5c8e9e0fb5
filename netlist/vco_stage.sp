* ============================================================================
*  vco_stage.sp : differential delay cell, symmetric loads
* ============================================================================
.subckt vco_stage inp inn outp outn vbp vbn vdd vss
* tail
Ntail  tail  vbn  vss  vss  nmos_lvt  nfin=192  l=42n  asej=1.763e-13  adej=1.763e-13  psej=5.252e-06  pdej=5.252e-06  $ equal to the bias diode; wide for a low VDSAT
* input pair, slvt for headroom at 0.665 V
Nin1  outn  inp  tail  vss  nmos_slvt  nfin=64  l=42n  asej=5.875e-14  adej=5.875e-14  psej=1.796e-06  pdej=1.796e-06  $ wide, so VGS at full current leaves the tail in saturation
Nin2  outp  inn  tail  vss  nmos_slvt  nfin=64  l=42n  asej=5.875e-14  adej=5.875e-14  psej=1.796e-06  pdej=1.796e-06  $ matched to Nin1
* symmetric loads
Nd1  outn  outn  vdd  vdd  pmos_slvt  nfin=40  l=42n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ diode half of the load: swing 0.33 V at tt (0.21-0.37 V over corners)
Nb1  outn  vbp   vdd  vdd  pmos_slvt  nfin=40  l=42n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ biased half, equal to the diode (symmetric I-V)
Nd2  outp  outp  vdd  vdd  pmos_slvt  nfin=40  l=42n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ as Nd1
Nb2  outp  vbp   vdd  vdd  pmos_slvt  nfin=40  l=42n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ as Nb1
* wire load, times wires (2 stands in for the layout)
Cw1  outp  vss  {wires*cwire}
Cw2  outn  vss  {wires*cwire}
Cw3  tail  vss  {wires*cwire}
.ends vco_stage
