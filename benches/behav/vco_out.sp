* ============================================================================
*  vco_out.sp : behavioural ring outputs from the phase integrator
* ============================================================================
* The ring's differential outputs at its measured levels and output resistance,
*   ckp = vlo + (vhi - vlo)/2 (1 + tanh(a sin(2 pi (n fref t + n v(ph))))),
* for a transistor divider behind a behavioural ring. a sets the edge.
.subckt vco_out ph ckp ckn vss vhi=0.7 vlo=0.35 n=16 fref=250e6 a=4 rout=2k
Bp cp vss V = {vlo + (vhi-vlo)/2*(1 + tanh(a*sin(2*3.14159265358979*(n*fref*time + n*v(ph,vss)))))}
Bn cn vss V = {vlo + (vhi-vlo)/2*(1 - tanh(a*sin(2*3.14159265358979*(n*fref*time + n*v(ph,vss)))))}
Rp cp ckp {rout}
Rn cn ckn {rout}
.ends vco_out
