* ============================================================================
*  obuf.sp : tapered clock output buffer
* ============================================================================
.subckt obuf in clk_out vdd vss
Np1  a        in  vdd  vdd  pmos_lvt  l=21n  nfin=2   asej=1.836e-15  adej=1.836e-15  psej=1.22e-07   pdej=1.22e-07   $ first stage: small load on d2s's output
Nn1  a        in  vss  vss  nmos_lvt  l=21n  nfin=2   asej=1.836e-15  adej=1.836e-15  psej=1.22e-07   pdej=1.22e-07   $ first stage pull-down
Np2  b        a   vdd  vdd  pmos_lvt  l=21n  nfin=6   asej=5.508e-15  adej=5.508e-15  psej=2.3e-07    pdej=2.3e-07    $ taper x2.7
Nn2  b        a   vss  vss  nmos_lvt  l=21n  nfin=5   asej=4.59e-15   adej=4.59e-15   psej=2.03e-07   pdej=2.03e-07   $ taper x2.7, P/N for equal edges
Np3  c        b   vdd  vdd  pmos_lvt  l=21n  nfin=16  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ taper x2.7
Nn3  c        b   vss  vss  nmos_lvt  l=21n  nfin=14  asej=1.285e-14  adej=1.285e-14  psej=4.46e-07   pdej=4.46e-07   $ taper x2.7
Np4  clk_out  c   vdd  vdd  pmos_lvt  l=21n  nfin=44  asej=4.039e-14  adej=4.039e-14  psej=1.256e-06  pdej=1.256e-06  $ root driver: 12 ps edges into 20 fF
Nn4  clk_out  c   vss  vss  nmos_lvt  l=21n  nfin=38  asej=3.488e-14  adej=3.488e-14  psej=1.094e-06  pdej=1.094e-06  $ root driver pull-down, P/N for 50% duty
* wire loads
Ca    a        vss  {cwire}
Cb    b        vss  {cwire}
Cc    c        vss  {cwire}
Cout  clk_out  vss  {cwire}
.ends obuf
