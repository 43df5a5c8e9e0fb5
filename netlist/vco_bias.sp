* ============================================================================
*  vco_bias.sp : replica bias of the symmetric loads
* ============================================================================
.subckt vco_bias itail vbp vbn vdd vss
* The replica's biased load takes its gate from its own output, so vbp is a stage's
* low level at the present current with no amplifier. vbp spans 0.28-0.41 V, too low
* for an NMOS pair and too high for a PMOS pair at 0.665 V.
Ndio  itail  vbn  vss  vss  nmos_lvt  nfin=192  l=42n  asej=1.763e-13  adej=1.763e-13  psej=5.252e-06  pdej=5.252e-06  $ reference diode (via Rf), equal to a stage tail, VGS about 0.33 V
* Rf keeps the ring's kickback off the diode.
Rf  itail  vbn  {125*rscale}  $ gate feed of the tails: no DC drop, pole above 5 GHz
* replica half-stage, a quarter of a stage
Nrt  rt   vbn  vss  vss  nmos_lvt   nfin=48  l=42n  asej=4.406e-14  adej=4.406e-14  psej=1.364e-06  pdej=1.364e-06  $ quarter of Ntail
Nr1  vbp  vdd  rt   vss  nmos_slvt  nfin=16  l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ quarter of Nin1, gate high: carries the whole tail
Nr2  vdd  vbp  rt   vss  nmos_slvt  nfin=16  l=42n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ quarter of Nin2, gate at the low level as in the ring
Nrd  vbp  vbp  vdd  vdd  pmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07   pdej=3.38e-07   $ quarter of the diode load
Nrb  vbp  vbp  vdd  vdd  pmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07   pdej=3.38e-07   $ quarter of the biased load, gate = its own drain: low level = vbp
Cw1  vbn  vss  {cwire}
Cw2  vbp  vss  {cwire}
Cw3  rt   vss  {cwire}
.ends vco_bias
