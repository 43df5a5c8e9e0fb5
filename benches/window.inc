* ============================================================================
*  window.inc : control window and preset levels
* ============================================================================
* the same numbers as VWIN_LO, VWIN_HI and VPRESET in benches/sim.py
.param vwin_lo = {0.30*vdd}
.param vwin_hi = {0.70*vdd}
.param vpre    = {0.40*vdd}
