* ============================================================================
*  vco_bias.sp : replica bias of the symmetric loads
* ============================================================================
.subckt vco_bias itail vbp vbn vdd vss
* The replica's biased load takes its gate from its own output, so vbp is a stage's
* low level at the present current with no amplifier. vbp spans 0.28-0.41 V, too low
* for an NMOS pair and too high for a PMOS pair at 0.665 V.
Ndio  itail  vbn  vss  vss  nmos_lvt  nfin=72  l=42n  asej=6.61e-14  adej=6.61e-14  psej=2.012e-06  pdej=2.012e-06  $ reference diode (via Rf), 3/4 of a stage tail, VGS about 0.37 V
* Rf keeps the ring's kickback off the diode.
Rf  itail  vbn  {125*rscale}  $ gate feed of the tails: no DC drop, pole above 5 GHz
* replica half-stage, a quarter of a stage
Nrt  rt   vbn  vss  vss  nmos_lvt   nfin=24  l=42n  asej=2.203e-14  adej=2.203e-14  psej=7.16e-07  pdej=7.16e-07  $ quarter of Ntail
Nr1  vbp  vdd  rt   vss  nmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07  pdej=3.38e-07  $ quarter of Nin1, gate high: carries the whole tail
Nr2  vdd  vbp  rt   vss  nmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07  pdej=3.38e-07  $ quarter of Nin2, gate at the low level as in the ring
Nrd  vbp  vbp  vdd  vdd  pmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07  pdej=3.38e-07  $ quarter of the diode load
Nrb  vbp  vbp  vdd  vdd  pmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07  pdej=3.38e-07  $ quarter of the biased load, gate = its own drain: low level = vbp
Cw1  vbn  vss  {cwire}
Cw2  vbp  vss  {cwire}
Cw3  rt   vss  {cwire}
.ends vco_bias
