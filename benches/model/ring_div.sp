* model bench ring_div: the ring with its loads and the divider at N = 16
* ============================================================================
*  ring_div.sp : ring and divider over control and band levels
* ============================================================================
.include "../../netlist/vco.sp"
.param rsrc    = 1k

* ---- supplies and controls ----
* The script gives vcx and the band bits their schedule of levels (PWL points); the
* default is band 8 at the preset.
vdd     vdd      0         {vdd}
ven     enx      0         pwl(0 0 50p 0 150p {vdd})
Ren     enx      en        {rsrc}
vvc     vcx      0         pwl(0 {vpre})
Rvc     vcx      vctrl     {rsrc}
vband3  band3x   0         pwl(0 {vdd})
Rband3  band3x   band3     {rsrc}
vband2  band2x   0         pwl(0 0)
Rband2  band2x   band2     {rsrc}
vband1  band1x   0         pwl(0 0)
Rband1  band1x   band1     {rsrc}
vband0  band0x   0         pwl(0 0)
Rband0  band0x   band0     {rsrc}

* ---- ring and its loads ----
* itail_cp into the pump's input diode (16 units of 2 fins, l = 42 nm)
Ncpd    itail_cp itail_cp  0    0    nmos_lvt  nfin=32  l=42n
Xvco    vctrl    en        band3  band2  band1  band0  ckp  ckn  itail_cp  vdd  0  vco
* the ring's next stages: two d2s on their own supply
vddl    vddl     0         {vdd}
Xd1     ckp      ckn       ckd  vddl  0  d2s
Xd2     ckp      ckn       cko  vddl  0  d2s
Cko     cko      0         {0.5f*cscale}

* ---- divider, M = 8 ----
Xdv2    ckd      en        ck2  ck2b  vddl  0  div2
Xcnt    ck2      m1        m0   en    fb    vddl  0  cnt
vm1     m1x      0         0
Rm1     m1x      m1        {rsrc}
vm0     m0x      0         {vdd}
Rm0     m0x      m0        {rsrc}
Cfb     fb       0         {1f*cscale}

* rshunt and gmin: the operating point with en = 0 converges at ff and -40 C
.options method=trap rshunt=1e10 gmin=1e-10
.save v(ckp) v(ckn) v(fb)
* the script writes each run's stop time and step (100 steps a cycle of its fastest level)
.tran 2.2p 10n 0 2.2p
.control
set filetype=ascii
run
wrdata w.dat v(ckp) v(ckn) v(fb)
.endc
.end
