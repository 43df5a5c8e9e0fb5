* ============================================================================
*  lpf.sp : second-order passive loop filter
* ============================================================================
.subckt lpf vctrl vss
R1   vctrl  n1   {7.3k*rscale}   $ zero 1/(2 pi R C1) = 1.68 MHz; sized with C1 for f_c = 10 MHz at I_CP 40 uA
C1   n1     vss  {13p*cscale}    $ integrating capacitor, 35 x C2
C2   vctrl  vss  {0.37p*cscale}  $ ripple pole (C1+C2)/(2 pi R C1 C2) = 60.6 MHz: smooths the reset-pulse ripple
Cw1  n1     vss  {cwire}
.ends lpf
