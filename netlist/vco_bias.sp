* vco_bias: replica bias of the ring's symmetric loads
* status: first cut ready
* itail (from vco_vi, which loads that net; 50 uA at 4 GHz, tt) sets vbn through an
* NMOS diode; the stages' tails copy it 12x. A quarter-scale replica half-stage carries
* a quarter of a stage's tail current through one symmetric load whose biased PMOS takes
* its gate from the replica's own output: the fixed point "output low level = load
* bias", which an amplifier would servo, is held exactly by the connection itself, so
* vbp is the low level of a stage at the present current, with no amplifier offset, no
* added pole and no input pair to fit (vbp is 0.28-0.41 V over the corners: too low for
* an NMOS pair and too high for a PMOS pair at 0.665 V). No zero-current state can
* persist: the current is forced by vco_vi, which starts from its own resistor bias.
.subckt vco_bias itail vbp vbn vdd vss
Ndio  itail  vbn  vss  vss  nmos_lvt  nfin=8  l=42n  asej=7.344e-15  adej=7.344e-15  psej=2.84e-07  pdej=2.84e-07  $ reference diode (via Rf), 1/12 of a stage tail, VGS about 0.38 V
* Rf: the diode's gate connection; with the tails' gate capacitance a low-pass well
* above the loop (pole above 5 GHz) that keeps the ring's kickback off the diode
Rf  itail  vbn  {1k*rscale}  $ gate feed of the tails: no DC drop, pole above 5 GHz
* replica half-stage, one quarter of a stage (tail 24 of 96 fins, 150 uA at 4 GHz)
Nrt  rt   vbn  vss  vss  nmos_lvt   nfin=24  l=42n  asej=2.203e-14  adej=2.203e-14  psej=7.16e-07  pdej=7.16e-07  $ quarter of Ntail
Nr1  vbp  vdd  rt   vss  nmos_slvt  nfin=8   l=42n  asej=7.344e-15  adej=7.344e-15  psej=2.84e-07  pdej=2.84e-07  $ quarter of Nin1, gate high: carries the whole tail
Nr2  vdd  vbp  rt   vss  nmos_slvt  nfin=8   l=42n  asej=7.344e-15  adej=7.344e-15  psej=2.84e-07  pdej=2.84e-07  $ quarter of Nin2, gate at the low level as in the ring
Nrd  vbp  vbp  vdd  vdd  pmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07  pdej=3.38e-07  $ quarter of the diode load
Nrb  vbp  vbp  vdd  vdd  pmos_slvt  nfin=10  l=42n  asej=9.18e-15   adej=9.18e-15   psej=3.38e-07  pdej=3.38e-07  $ quarter of the biased load, gate = its own drain: low level = vbp
Cw1  vbn  vss  {cwire}
Cw2  vbp  vss  {cwire}
Cw3  rt   vss  {cwire}
.ends vco_bias
