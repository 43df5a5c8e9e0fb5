* ============================================================================
*  vco_stage.sp : differential delay cell, symmetric loads
* ============================================================================
.subckt vco_stage inp inn outp outn vbp vbn vdd vss
* tail
Ntail  tail  vbn  vss  vss  nmos_lvt  nfin=96  l=42n  asej=8.813e-14  adej=8.813e-14  psej=2.66e-06  pdej=2.66e-06  $ 4/3 of the bias diode (72 fins), 0.6 mA
* input pair, slvt for headroom at 0.665 V
Nin1  outn  inp  tail  vss  nmos_slvt  nfin=40  l=42n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ wide for a low VGS at full current, which leaves the tail its drain voltage
Nin2  outp  inn  tail  vss  nmos_slvt  nfin=40  l=42n  asej=3.672e-14  adej=3.672e-14  psej=1.148e-06  pdej=1.148e-06  $ matched to Nin1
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
