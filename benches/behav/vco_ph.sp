* ============================================================================
*  vco_ph.sp : behavioural ring as a phase integrator
* ============================================================================
* ph is the divided output's excess phase in reference cycles,
*   d v(ph)/dt = f(vctrl)/n - fref,  f = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2,
* so the node stays within a few tenths and keeps its precision over microseconds
* (a raw phase of thousands of cycles would not, at reltol 1e-3). The caller sets
* ph's start by .ic: the node has no DC path of its own.
.subckt vco_ph vctrl ph vss f0=4e9 k1=3.6e9 k2=0 v0=0.33 n=16 fref=250e6
Bph vss ph I = {(f0 + k1*(v(vctrl,vss)-v0) + k2*(v(vctrl,vss)-v0)**2)/n - fref}
Cph ph vss 1
.ends vco_ph
