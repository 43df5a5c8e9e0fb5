* ============================================================================
*  cp.sp : switch-in-source charge pump, five-bit trim
* ============================================================================
.subckt cp up upb dn dnb ibias trim4 trim3 trim2 trim1 trim0 en vctrl vdd vss
* up and dnb are unused: the switches take upb and dn.

* ---- input diode ----
Nd0    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n  $ 16 units, the legs' finger: 2.5 uA at 40 uA
Nd1    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd2    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd3    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd4    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd5    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd6    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd7    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd8    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd9    ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd10   ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd11   ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd12   ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd13   ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd14   ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nd15   ibias  ibias  sd   vss  nmos_lvt  nfin=2   l=42n
Nswdr  sd     vdd    vss  vss  nmos_lvt  nfin=16  l=21n  $ always-on DN switch copy, one fin a unit as in the legs
Cbn    ibias  vss  {0.5p*cscale}  $ holds the NMOS bias against the legs' gate kicks

* ---- DN source ----
* One device a unit so that threshold mismatch averages over the fingers. Every leg has
* its own switch, one fin a unit like the diode's copy, so the switch drop and the ratio
* hold at every code.
Nnb_0   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n  $ base leg, 8 units: code 0 still pumps
Nnb_1   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n
Nnb_2   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n
Nnb_3   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n
Nnb_4   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n
Nnb_5   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n
Nnb_6   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n
Nnb_7   vctrl  gnb  snb  vss  nmos_lvt  nfin=2   l=42n
Nswdb   snb    dn   vss  vss  nmos_lvt  nfin=8   l=21n  $ leg switch, one fin a unit
Nn4_0   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n  $ trim4, 16 units
Nn4_1   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_2   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_3   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_4   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_5   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_6   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_7   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_8   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_9   vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_10  vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_11  vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_12  vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_13  vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_14  vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nn4_15  vctrl  gn4  sn4  vss  nmos_lvt  nfin=2   l=42n
Nswd4   sn4    dn   vss  vss  nmos_lvt  nfin=16  l=21n
Nn3_0   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n  $ trim3, 8 units
Nn3_1   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n
Nn3_2   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n
Nn3_3   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n
Nn3_4   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n
Nn3_5   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n
Nn3_6   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n
Nn3_7   vctrl  gn3  sn3  vss  nmos_lvt  nfin=2   l=42n
Nswd3   sn3    dn   vss  vss  nmos_lvt  nfin=8   l=21n
Nn2_0   vctrl  gn2  sn2  vss  nmos_lvt  nfin=2   l=42n  $ trim2, 4 units
Nn2_1   vctrl  gn2  sn2  vss  nmos_lvt  nfin=2   l=42n
Nn2_2   vctrl  gn2  sn2  vss  nmos_lvt  nfin=2   l=42n
Nn2_3   vctrl  gn2  sn2  vss  nmos_lvt  nfin=2   l=42n
Nswd2   sn2    dn   vss  vss  nmos_lvt  nfin=4   l=21n
Nn1_0   vctrl  gn1  sn1  vss  nmos_lvt  nfin=2   l=42n  $ trim1, 2 units
Nn1_1   vctrl  gn1  sn1  vss  nmos_lvt  nfin=2   l=42n
Nswd1   sn1    dn   vss  vss  nmos_lvt  nfin=2   l=21n
Nn0_0   vctrl  gn0  sn0  vss  nmos_lvt  nfin=2   l=42n  $ trim0, 1 unit
Nswd0   sn0    dn   vss  vss  nmos_lvt  nfin=1   l=21n

* ---- UP source ----
Npb_0   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n  $ base leg, 8 units: code 0 still pumps
Npb_1   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n
Npb_2   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n
Npb_3   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n
Npb_4   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n
Npb_5   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n
Npb_6   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n
Npb_7   vctrl  gpb  spb  vdd  pmos_lvt  nfin=2   l=42n
Nswub   spb    upb  vdd  vdd  pmos_lvt  nfin=8   l=21n  $ leg switch, one fin a unit
Np4_0   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n  $ trim4, 16 units
Np4_1   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_2   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_3   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_4   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_5   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_6   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_7   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_8   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_9   vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_10  vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_11  vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_12  vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_13  vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_14  vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Np4_15  vctrl  gp4  sp4  vdd  pmos_lvt  nfin=2   l=42n
Nswu4   sp4    upb  vdd  vdd  pmos_lvt  nfin=16  l=21n
Np3_0   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n  $ trim3, 8 units
Np3_1   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n
Np3_2   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n
Np3_3   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n
Np3_4   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n
Np3_5   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n
Np3_6   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n
Np3_7   vctrl  gp3  sp3  vdd  pmos_lvt  nfin=2   l=42n
Nswu3   sp3    upb  vdd  vdd  pmos_lvt  nfin=8   l=21n
Np2_0   vctrl  gp2  sp2  vdd  pmos_lvt  nfin=2   l=42n  $ trim2, 4 units
Np2_1   vctrl  gp2  sp2  vdd  pmos_lvt  nfin=2   l=42n
Np2_2   vctrl  gp2  sp2  vdd  pmos_lvt  nfin=2   l=42n
Np2_3   vctrl  gp2  sp2  vdd  pmos_lvt  nfin=2   l=42n
Nswu2   sp2    upb  vdd  vdd  pmos_lvt  nfin=4   l=21n
Np1_0   vctrl  gp1  sp1  vdd  pmos_lvt  nfin=2   l=42n  $ trim1, 2 units
Np1_1   vctrl  gp1  sp1  vdd  pmos_lvt  nfin=2   l=42n
Nswu1   sp1    upb  vdd  vdd  pmos_lvt  nfin=2   l=21n
Np0_0   vctrl  gp0  sp0  vdd  pmos_lvt  nfin=2   l=42n  $ trim0, 1 unit
Nswu0   sp0    upb  vdd  vdd  pmos_lvt  nfin=1   l=21n

* ---- replica leg, 4 units ----
* The amplifier sets vbp so that x equals vctrl, so the UP legs carry what the DN
* legs carry at the same drain voltage.
Nswur   spr  vss    vdd  vdd  pmos_lvt  nfin=4  l=21n  $ always-on UP switch copy, one fin a unit
Npr0    x    vbp    spr  vdd  pmos_lvt  nfin=2  l=42n  $ gate from the amplifier
Npr1    x    vbp    spr  vdd  pmos_lvt  nfin=2  l=42n
Npr2    x    vbp    spr  vdd  pmos_lvt  nfin=2  l=42n
Npr3    x    vbp    spr  vdd  pmos_lvt  nfin=2  l=42n
Nnr0    x    ibias  snr  vss  nmos_lvt  nfin=2  l=42n  $ the DN legs' current at drain = vctrl
Nnr1    x    ibias  snr  vss  nmos_lvt  nfin=2  l=42n
Nnr2    x    ibias  snr  vss  nmos_lvt  nfin=2  l=42n
Nnr3    x    ibias  snr  vss  nmos_lvt  nfin=2  l=42n
Nswdr2  snr  vdd    vss  vss  nmos_lvt  nfin=4  l=21n  $ always-on DN switch copy, one fin a unit

* ---- replica amplifier, x against vctrl ----
* Two OTAs with tied outputs: the NMOS pair serves vctrl above about 0.25 V, the PMOS
* pair below about 0.45 V.
Nat   vta  ibias  vss  vss  nmos_lvt   nfin=2  l=42n  $ tail, one unit
Na1   a1   x      vta  vss  nmos_slvt  nfin=2  l=42n  $ slvt for headroom above the tail
Na2   vbp  vctrl  vta  vss  nmos_slvt  nfin=2  l=42n
Nal1  a1   a1     vdd  vdd  pmos_lvt   nfin=2  l=42n  $ mirror load
Nal2  vbp  a1     vdd  vdd  pmos_lvt   nfin=2  l=42n
Nbt   vtb  vpt    vdd  vdd  pmos_lvt   nfin=2  l=42n  $ tail, one unit
Nb1   b1   x      vtb  vdd  pmos_slvt  nfin=2  l=42n  $ slvt for headroom below the tail
Nb2   vbp  vctrl  vtb  vdd  pmos_slvt  nfin=2  l=42n
Nbl1  b1   b1     vss  vss  nmos_lvt   nfin=2  l=42n  $ mirror load
Nbl2  vbp  b1     vss  vss  nmos_lvt   nfin=2  l=42n
Npbn  vpt  ibias  vss  vss  nmos_lvt   nfin=2  l=42n  $ PMOS tail bias, one unit
Npbd  vpt  vpt    vdd  vdd  pmos_lvt   nfin=2  l=42n
Cvp    vbp  vdd  {1p*cscale}  $ dominant pole of the replica loop, holds vbp against switch kicks

* ---- leg enables ----
Nep    enb  en     vdd  vdd  pmos_lvt  nfin=1  l=21n  $ logic, minimum
Nen    enb  en     vss  vss  nmos_lvt  nfin=1  l=21n
Nebp   eb   enb    vdd  vdd  pmos_lvt  nfin=1  l=21n
Nebn   eb   enb    vss  vss  nmos_lvt  nfin=1  l=21n
Nk4p1  k4b  en     vdd  vdd  pmos_lvt  nfin=1  l=21n  $ NAND(en, trim4)
Nk4p2  k4b  trim4  vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk4n1  k4b  en     k4s  vss  nmos_lvt  nfin=1  l=21n
Nk4n2  k4s  trim4  vss  vss  nmos_lvt  nfin=1  l=21n
Nk4ip  k4   k4b    vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk4in  k4   k4b    vss  vss  nmos_lvt  nfin=1  l=21n
Nk3p1  k3b  en     vdd  vdd  pmos_lvt  nfin=1  l=21n  $ NAND(en, trim3)
Nk3p2  k3b  trim3  vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk3n1  k3b  en     k3s  vss  nmos_lvt  nfin=1  l=21n
Nk3n2  k3s  trim3  vss  vss  nmos_lvt  nfin=1  l=21n
Nk3ip  k3   k3b    vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk3in  k3   k3b    vss  vss  nmos_lvt  nfin=1  l=21n
Nk2p1  k2b  en     vdd  vdd  pmos_lvt  nfin=1  l=21n  $ NAND(en, trim2)
Nk2p2  k2b  trim2  vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk2n1  k2b  en     k2s  vss  nmos_lvt  nfin=1  l=21n
Nk2n2  k2s  trim2  vss  vss  nmos_lvt  nfin=1  l=21n
Nk2ip  k2   k2b    vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk2in  k2   k2b    vss  vss  nmos_lvt  nfin=1  l=21n
Nk1p1  k1b  en     vdd  vdd  pmos_lvt  nfin=1  l=21n  $ NAND(en, trim1)
Nk1p2  k1b  trim1  vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk1n1  k1b  en     k1s  vss  nmos_lvt  nfin=1  l=21n
Nk1n2  k1s  trim1  vss  vss  nmos_lvt  nfin=1  l=21n
Nk1ip  k1   k1b    vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk1in  k1   k1b    vss  vss  nmos_lvt  nfin=1  l=21n
Nk0p1  k0b  en     vdd  vdd  pmos_lvt  nfin=1  l=21n  $ NAND(en, trim0)
Nk0p2  k0b  trim0  vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk0n1  k0b  en     k0s  vss  nmos_lvt  nfin=1  l=21n
Nk0n2  k0s  trim0  vss  vss  nmos_lvt  nfin=1  l=21n
Nk0ip  k0   k0b    vdd  vdd  pmos_lvt  nfin=1  l=21n
Nk0in  k0   k0b    vss  vss  nmos_lvt  nfin=1  l=21n

* ---- leg gate switches ----
* Each leg's gates go to their bias through a transmission gate while enabled and to
* the off rail otherwise. Trim switches the gates, never the drain path, to keep the
* legs' headroom.
Ntpnb  gpb  eb   vbp    vss  nmos_lvt  nfin=1  l=21n  $ minimum, charges only gates
Ntppb  gpb  enb  vbp    vdd  pmos_lvt  nfin=1  l=21n
Nofpb  gpb  eb   vdd    vdd  pmos_lvt  nfin=1  l=21n
Ntnnb  gnb  eb   ibias  vss  nmos_lvt  nfin=1  l=21n
Ntnpb  gnb  enb  ibias  vdd  pmos_lvt  nfin=1  l=21n
Nofnb  gnb  enb  vss    vss  nmos_lvt  nfin=1  l=21n
Ntpn4  gp4  k4   vbp    vss  nmos_lvt  nfin=1  l=21n
Ntpp4  gp4  k4b  vbp    vdd  pmos_lvt  nfin=1  l=21n
Nofp4  gp4  k4   vdd    vdd  pmos_lvt  nfin=1  l=21n
Ntnn4  gn4  k4   ibias  vss  nmos_lvt  nfin=1  l=21n
Ntnp4  gn4  k4b  ibias  vdd  pmos_lvt  nfin=1  l=21n
Nofn4  gn4  k4b  vss    vss  nmos_lvt  nfin=1  l=21n
Ntpn3  gp3  k3   vbp    vss  nmos_lvt  nfin=1  l=21n
Ntpp3  gp3  k3b  vbp    vdd  pmos_lvt  nfin=1  l=21n
Nofp3  gp3  k3   vdd    vdd  pmos_lvt  nfin=1  l=21n
Ntnn3  gn3  k3   ibias  vss  nmos_lvt  nfin=1  l=21n
Ntnp3  gn3  k3b  ibias  vdd  pmos_lvt  nfin=1  l=21n
Nofn3  gn3  k3b  vss    vss  nmos_lvt  nfin=1  l=21n
Ntpn2  gp2  k2   vbp    vss  nmos_lvt  nfin=1  l=21n
Ntpp2  gp2  k2b  vbp    vdd  pmos_lvt  nfin=1  l=21n
Nofp2  gp2  k2   vdd    vdd  pmos_lvt  nfin=1  l=21n
Ntnn2  gn2  k2   ibias  vss  nmos_lvt  nfin=1  l=21n
Ntnp2  gn2  k2b  ibias  vdd  pmos_lvt  nfin=1  l=21n
Nofn2  gn2  k2b  vss    vss  nmos_lvt  nfin=1  l=21n
Ntpn1  gp1  k1   vbp    vss  nmos_lvt  nfin=1  l=21n
Ntpp1  gp1  k1b  vbp    vdd  pmos_lvt  nfin=1  l=21n
Nofp1  gp1  k1   vdd    vdd  pmos_lvt  nfin=1  l=21n
Ntnn1  gn1  k1   ibias  vss  nmos_lvt  nfin=1  l=21n
Ntnp1  gn1  k1b  ibias  vdd  pmos_lvt  nfin=1  l=21n
Nofn1  gn1  k1b  vss    vss  nmos_lvt  nfin=1  l=21n
Ntpn0  gp0  k0   vbp    vss  nmos_lvt  nfin=1  l=21n
Ntpp0  gp0  k0b  vbp    vdd  pmos_lvt  nfin=1  l=21n
Nofp0  gp0  k0   vdd    vdd  pmos_lvt  nfin=1  l=21n
Ntnn0  gn0  k0   ibias  vss  nmos_lvt  nfin=1  l=21n
Ntnp0  gn0  k0b  ibias  vdd  pmos_lvt  nfin=1  l=21n
Nofn0  gn0  k0b  vss    vss  nmos_lvt  nfin=1  l=21n

* ---- wire loads ----
Cw1    sd     vss  {cwire}
Cw2    snb    vss  {cwire}
Cw3    sn4    vss  {cwire}
Cw4    sn3    vss  {cwire}
Cw5    sn2    vss  {cwire}
Cw6    sn1    vss  {cwire}
Cw7    sn0    vss  {cwire}
Cw8    spb    vss  {cwire}
Cw9    sp4    vss  {cwire}
Cw10   sp3    vss  {cwire}
Cw11   sp2    vss  {cwire}
Cw12   sp1    vss  {cwire}
Cw13   sp0    vss  {cwire}
Cw14   spr    vss  {cwire}
Cw15   x      vss  {cwire}
Cw16   snr    vss  {cwire}
Cw17   vta    vss  {cwire}
Cw18   a1     vss  {cwire}
Cw19   vbp    vss  {cwire}
Cw20   vtb    vss  {cwire}
Cw21   b1     vss  {cwire}
Cw22   vpt    vss  {cwire}
Cw23   enb    vss  {cwire}
Cw24   eb     vss  {cwire}
Cw25   k4b    vss  {cwire}
Cw26   k4s    vss  {cwire}
Cw27   k4     vss  {cwire}
Cw28   k3b    vss  {cwire}
Cw29   k3s    vss  {cwire}
Cw30   k3     vss  {cwire}
Cw31   k2b    vss  {cwire}
Cw32   k2s    vss  {cwire}
Cw33   k2     vss  {cwire}
Cw34   k1b    vss  {cwire}
Cw35   k1s    vss  {cwire}
Cw36   k1     vss  {cwire}
Cw37   k0b    vss  {cwire}
Cw38   k0s    vss  {cwire}
Cw39   k0     vss  {cwire}
Cw40   gpb    vss  {cwire}
Cw41   gp4    vss  {cwire}
Cw42   gp3    vss  {cwire}
Cw43   gp2    vss  {cwire}
Cw44   gp1    vss  {cwire}
Cw45   gp0    vss  {cwire}
Cw46   gnb    vss  {cwire}
Cw47   gn4    vss  {cwire}
Cw48   gn3    vss  {cwire}
Cw49   gn2    vss  {cwire}
Cw50   gn1    vss  {cwire}
Cw51   gn0    vss  {cwire}
Cw52   vctrl  vss  {cwire}
.ends cp
