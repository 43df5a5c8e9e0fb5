* div_ph: behavioural divider from the VCO's phase (vco_ph's ph node).
* fb rises when fref*t + v(ph) - td*fref crosses an integer: one rising edge
* each n VCO cycles, td after the VCO edge that ends the count (the
* transistor chain's delay d2s + div2 + cnt, measured at the corner).
* a sets the edge: 10-90% in about 2.2/(a*2*pi*fref) s (a = 70: 20 ps);
* rout is the counter's output resistance into the PFD's fb input.
.subckt div_ph ph fb vdd vss td=50p fref=250e6 a=70 rout=500
Bfb f0 vss V = {v(vdd,vss)/2*(1 + tanh(a*sin(2*3.14159265358979*(fref*time + v(ph,vss) - td*fref))))}
Rfb f0 fb {rout}
.ends div_ph
