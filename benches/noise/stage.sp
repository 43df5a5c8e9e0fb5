* ============================================================================
*  stage.sp : ring stage noise into its output at one bias point
* ============================================================================
.param vinp_v   = 0.50      $ the stage's node voltages at this point of the cycle, V
.param vinn_v   = 0.50
.param voutp_v  = 0.50
.param voutn_v  = 0.50
.param vbp_v    = 0.30
.param vbn_v    = 0.40

Vdd    vdd    0      {vdd}
Vinp   inp    0      dc {vinp_v} ac 1
Vinn   inn    0      {vinn_v}
Vbp    vbp    0      {vbp_v}
Vbn    vbn    0      {vbn_v}
Voutn  outn   0      {voutn_v}
Voutp  outps  0      {voutp_v}
Xs     inp inn outp outn vbp vbn vdd 0 vco_stage

* short-circuit noise current into outp, read as a voltage by a noiseless CCVS (1 V/A)
Vmeter outp   outps  0
Hsense iout   0      Vmeter 1

.control
set filetype=ascii
op
print i(Vmeter)
noise v(iout) Vinp dec 1 1e5 1e9
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
