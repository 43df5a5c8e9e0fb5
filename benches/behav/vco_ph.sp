* vco_ph: behavioural VCO as a phase integrator (a design step and the
* two-run form's settling run; never in a signed transistor deck).
* ph is the excess phase of the divided output in reference cycles:
*   d v(ph)/dt = f(vctrl)/n - fref,   fb phase = fref*t + v(ph)
* so the node stays near zero (a few tenths) and keeps full precision over
* microseconds, where a raw phase of 4000 cycles would not (reltol 1e-3).
* f(vctrl) = f0 + k1*(vctrl-v0) + k2*(vctrl-v0)^2: fitted at the corner to
* the transistor ring's frequency in the picked band (benches/measure.py).
* The caller sets ph's start by .ic (the node has no DC path of its own).
.subckt vco_ph vctrl ph vss f0=4e9 k1=3.6e9 k2=0 v0=0.33 n=16 fref=250e6
Bph vss ph I = {(f0 + k1*(v(vctrl,vss)-v0) + k2*(v(vctrl,vss)-v0)**2)/n - fref}
Cph ph vss 1
.ends vco_ph
