* ============================================================================
*  device.sp : input-referred noise of the bias diode's device
* ============================================================================
.param vbn_v    = 0.38      $ the diode's gate and drain at the lock point, V

Vg     g      0      dc {vbn_v} ac 1
Vd     d      0      {vbn_v}
Vmeter d      dm     0
Ndio   dm  g  0  0  nmos_lvt  nfin=72  l=42n   $ as the replica bias's diode
Hsense iout   0      Vmeter 1

.control
set filetype=ascii
op
noise v(iout) Vg dec 1 1e3 1e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
