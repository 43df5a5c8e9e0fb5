* liftring: the control window and the preset, the project's fixed parameters
* (the same numbers as VWIN_LO, VWIN_HI and VPRESET in benches/sim.py).
* Every bench that sweeps or presets the VCO's control voltage takes them from here.
.param vwin_lo = {0.30*vdd}
.param vwin_hi = {0.70*vdd}
.param vpre    = {0.40*vdd}
