* ============================================================================
*  div_ph.sp : behavioural feedback divider from the ring's phase
* ============================================================================
* fb rises where fref*t + v(ph) - td*fref crosses an integer: once every n ring
* cycles, td after the ring edge that ends the count (the transistor chain's delay,
* measured at the corner). a sets the edge (a = 70: about 20 ps 10-90 %); rout is
* the counter's output resistance into the PFD.
.subckt div_ph ph fb vdd vss td=50p fref=250e6 a=70 rout=500
Bfb f0 vss V = {v(vdd,vss)/2*(1 + tanh(a*sin(2*3.14159265358979*(fref*time + v(ph,vss) - td*fref))))}
Rfb f0 fb {rout}
.ends div_ph
