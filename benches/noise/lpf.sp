* ============================================================================
*  lpf.sp : loop filter resistor noise at vctrl, pump open
* ============================================================================
Iin    0      vctrl  dc 0 ac 1
Xlpf   vctrl 0 lpf
* a DC path for the operating point, kept out of the noise
Rdc    vctrl  0      1e15 noisy=0

.control
set filetype=ascii
noise v(vctrl) Iin dec 20 1e5 1e9
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
