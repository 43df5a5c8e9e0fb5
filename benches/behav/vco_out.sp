* vco_out: the ring's differential outputs from the behavioural phase, with
* the ring's measured high and low levels and output resistance, for a step
* where a transistor divider runs behind a behavioural VCO.
*   ckp = vlo + (vhi-vlo)/2*(1 + tanh(a*sin(2*pi*(n*fref*t + n*v(ph)))))
* a sets the edge: 10-90% in about 2.2/(a*2*pi*n*fref) s.
.subckt vco_out ph ckp ckn vss vhi=0.7 vlo=0.35 n=16 fref=250e6 a=4 rout=2k
Bp cp vss V = {vlo + (vhi-vlo)/2*(1 + tanh(a*sin(2*3.14159265358979*(n*fref*time + n*v(ph,vss)))))}
Bn cn vss V = {vlo + (vhi-vlo)/2*(1 - tanh(a*sin(2*3.14159265358979*(n*fref*time + n*v(ph,vss)))))}
Rp cp ckp {rout}
Rn cn ckn {rout}
.ends vco_out
