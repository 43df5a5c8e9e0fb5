* ============================================================================
*  capbank.sp : 4-bit switched MOS capacitor bank
* ============================================================================
.subckt capbank outp outn band3 band2 band1 band0 vdd vss
* A capacitor's channel is inverted while its ck is low (band = 0) and off with ck
* at VDD, so a rising code is faster. The process corner moves the capacitance,
* cscale does not.
* band drivers
Ni3p  bb3  band3  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ first inverter, light load on the band line
Ni3n  bb3  band3  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ first inverter
No3p  ck3  bb3    vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ driver of ck3
No3n  ck3  bb3    vss  vss  nmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ driver of ck3: low impedance when the caps are on
Ni2p  bb2  band2  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ as Ni3p
Ni2n  bb2  band2  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ as Ni3n
No2p  ck2  bb2    vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ as No3p
No2n  ck2  bb2    vss  vss  nmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ as No3n
Ni1p  bb1  band1  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ as Ni3p
Ni1n  bb1  band1  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ as Ni3n
No1p  ck1  bb1    vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ as No3p
No1n  ck1  bb1    vss  vss  nmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ as No3n
Ni0p  bb0  band0  vdd  vdd  pmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ as Ni3p
Ni0n  bb0  band0  vss  vss  nmos_lvt  nfin=1  l=21n  asej=9.18e-16   adej=9.18e-16   psej=9.5e-08   pdej=9.5e-08   $ as Ni3n
No0p  ck0  bb0    vdd  vdd  pmos_lvt  nfin=2  l=21n  asej=1.836e-15  adej=1.836e-15  psej=1.22e-07  pdej=1.22e-07  $ as No3p
No0n  ck0  bb0    vss  vss  nmos_lvt  nfin=4  l=21n  asej=3.672e-15  adej=3.672e-15  psej=1.76e-07  pdej=1.76e-07  $ as No3n
* binary capacitors
Nc3p  ck3  outp  ck3  vss  nmos_slvt  nfin=128  l=84n  asej=1.175e-13  adej=1.175e-13  psej=3.524e-06  pdej=3.524e-06  $ bit 3: 8 units, about 20 fF switched
Nc3n  ck3  outn  ck3  vss  nmos_slvt  nfin=128  l=84n  asej=1.175e-13  adej=1.175e-13  psej=3.524e-06  pdej=3.524e-06  $ bit 3: 8 units, about 20 fF switched
Nc2p  ck2  outp  ck2  vss  nmos_slvt  nfin=64   l=84n  asej=5.875e-14  adej=5.875e-14  psej=1.796e-06  pdej=1.796e-06  $ bit 2: 4 units
Nc2n  ck2  outn  ck2  vss  nmos_slvt  nfin=64   l=84n  asej=5.875e-14  adej=5.875e-14  psej=1.796e-06  pdej=1.796e-06  $ bit 2: 4 units
Nc1p  ck1  outp  ck1  vss  nmos_slvt  nfin=32   l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ bit 1: 2 units
Nc1n  ck1  outn  ck1  vss  nmos_slvt  nfin=32   l=84n  asej=2.938e-14  adej=2.938e-14  psej=9.32e-07   pdej=9.32e-07   $ bit 1: 2 units
Nc0p  ck0  outp  ck0  vss  nmos_slvt  nfin=16   l=84n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ bit 0: 1 unit of 16 fins: about 2.9 fF on, 0.36 fF off
Nc0n  ck0  outn  ck0  vss  nmos_slvt  nfin=16   l=84n  asej=1.469e-14  adej=1.469e-14  psej=5e-07      pdej=5e-07      $ bit 0: 1 unit of 16 fins: about 2.9 fF on, 0.36 fF off
* fixed load
Nfp  vss  outp  vss  vss  nmos_slvt  nfin=100  l=84n  asej=9.18e-14  adej=9.18e-14  psej=2.768e-06  pdej=2.768e-06  $ fixed load, about 18 fF: sets f_hi (7.5 GHz at tt) and the steps 3-9 %
Nfn  vss  outn  vss  vss  nmos_slvt  nfin=100  l=84n  asej=9.18e-14  adej=9.18e-14  psej=2.768e-06  pdej=2.768e-06  $ fixed load, about 18 fF: sets f_hi (7.5 GHz at tt) and the steps 3-9 %
Cw1  bb3  vss  {cwire}
Cw2  bb2  vss  {cwire}
Cw3  bb1  vss  {cwire}
Cw4  bb0  vss  {cwire}
Cw5  ck3  vss  {cwire}
Cw6  ck2  vss  {cwire}
Cw7  ck1  vss  {cwire}
Cw8  ck0  vss  {cwire}
.ends capbank
