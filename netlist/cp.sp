* cp: switch-in-source charge pump with a replica leg held at vctrl (robust pump).
* status: first cut ready
* ports: up upb dn dnb ibias trim3 trim2 trim1 trim0 en vctrl vdd vss
* ibias: current INTO the pump from vco_vi, into an NMOS diode of 16 unit fingers.
* I_CP = I(ibias)*(8 + trim)/16: a base leg of 8 units, binary legs of 8, 4, 2, 1 units.
* Unit finger: nfin=2, l=42n, 2.5 uA at 40 uA ibias (1.25 uA a fin: moderate inversion,
* Vdsat about 0.1 V; 2x length halves the 21n output conductance and its knee).
* Every unit is its own device so that threshold mismatch averages over the fingers.
* UP: PMOS switch in the source (gate upb) above the shared source node sp; DN: NMOS switch
* (gate dn) below sn. Switches sit away from vctrl: their charge stays off the filter.
* Replica: a 4-unit PMOS and a 4-unit NMOS copy in series with always-on switches; an
* amplifier drives the PMOS gate vbp so that the replica's middle node x equals vctrl, so
* the UP source carries what the DN source carries at the same drain voltage.
* Amplifier: two five-transistor OTAs with tied outputs (NMOS pair and PMOS pair), so the
* input range covers vctrl from 0.15 to 0.6 V at 0.665-0.735 V supplies.
* Trim and enable switch the legs' GATES (transmission gate to the bias, pull to off), never
* the drain path: no headroom lost. en = 0 turns every leg off; vctrl sees only off drains.
* up and dnb are not used (the switches take upb and dn); they are ports for the contract.
* Supply current at tt: replica 10 uA + amplifier and bias 7.5 uA (0.016 mW with pulses).
.subckt cp up upb dn dnb ibias trim3 trim2 trim1 trim0 en vctrl vdd vss

* ---- input diode: 16 units, sources through a replica of the DN switch ----
Nd0  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit, same finger as the DN legs
Nd1  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd2  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd3  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd4  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd5  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd6  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd7  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd8  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd9  ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd10 ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd11 ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd12 ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd13 ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd14 ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nd15 ibias ibias sd vss nmos_lvt nfin=2 l=42n $ diode unit
Nswdr sd vdd vss vss nmos_lvt nfin=8 l=21n $ always-on copy of the DN switch (16 units at code 8)
Cbn ibias vss {0.5p*cscale} $ holds the NMOS bias against the legs' gate kicks

* ---- DN source: legs of NMOS units from vctrl to sn ----
Nnb0 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit (8 units: half of ibias)
Nnb1 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit
Nnb2 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit
Nnb3 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit
Nnb4 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit
Nnb5 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit
Nnb6 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit
Nnb7 vctrl gnb sn vss nmos_lvt nfin=2 l=42n $ base leg unit
Nn30 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit (8 units)
Nn31 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit
Nn32 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit
Nn33 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit
Nn34 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit
Nn35 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit
Nn36 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit
Nn37 vctrl gn3 sn vss nmos_lvt nfin=2 l=42n $ trim3 unit
Nn20 vctrl gn2 sn vss nmos_lvt nfin=2 l=42n $ trim2 unit (4 units)
Nn21 vctrl gn2 sn vss nmos_lvt nfin=2 l=42n $ trim2 unit
Nn22 vctrl gn2 sn vss nmos_lvt nfin=2 l=42n $ trim2 unit
Nn23 vctrl gn2 sn vss nmos_lvt nfin=2 l=42n $ trim2 unit
Nn10 vctrl gn1 sn vss nmos_lvt nfin=2 l=42n $ trim1 unit (2 units)
Nn11 vctrl gn1 sn vss nmos_lvt nfin=2 l=42n $ trim1 unit
Nn00 vctrl gn0 sn vss nmos_lvt nfin=2 l=42n $ trim0 unit (1 unit)
Nswd sn dn vss vss nmos_lvt nfin=8 l=21n $ DN switch: 8 fins keep its drop under 15 mV at 57 uA

* ---- UP source: legs of PMOS units from sp to vctrl ----
Npb0 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit (8 units)
Npb1 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit
Npb2 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit
Npb3 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit
Npb4 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit
Npb5 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit
Npb6 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit
Npb7 vctrl gpb sp vdd pmos_lvt nfin=2 l=42n $ base leg unit
Np30 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit (8 units)
Np31 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit
Np32 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit
Np33 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit
Np34 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit
Np35 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit
Np36 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit
Np37 vctrl gp3 sp vdd pmos_lvt nfin=2 l=42n $ trim3 unit
Np20 vctrl gp2 sp vdd pmos_lvt nfin=2 l=42n $ trim2 unit (4 units)
Np21 vctrl gp2 sp vdd pmos_lvt nfin=2 l=42n $ trim2 unit
Np22 vctrl gp2 sp vdd pmos_lvt nfin=2 l=42n $ trim2 unit
Np23 vctrl gp2 sp vdd pmos_lvt nfin=2 l=42n $ trim2 unit
Np10 vctrl gp1 sp vdd pmos_lvt nfin=2 l=42n $ trim1 unit (2 units)
Np11 vctrl gp1 sp vdd pmos_lvt nfin=2 l=42n $ trim1 unit
Np00 vctrl gp0 sp vdd pmos_lvt nfin=2 l=42n $ trim0 unit (1 unit)
Nswu sp upb vdd vdd pmos_lvt nfin=8 l=21n $ UP switch: 8 fins keep its drop under 15 mV at 57 uA

* ---- replica leg: 4 PMOS units over 4 NMOS units, always-on switches (1/4 size) ----
Nswur spr vss vdd vdd pmos_lvt nfin=2 l=21n $ always-on copy of the UP switch at 4/16 scale
Npr0 x vbp spr vdd pmos_lvt nfin=2 l=42n $ replica PMOS unit, gate driven by the amplifier
Npr1 x vbp spr vdd pmos_lvt nfin=2 l=42n $ replica PMOS unit
Npr2 x vbp spr vdd pmos_lvt nfin=2 l=42n $ replica PMOS unit
Npr3 x vbp spr vdd pmos_lvt nfin=2 l=42n $ replica PMOS unit
Nnr0 x ibias snr vss nmos_lvt nfin=2 l=42n $ replica NMOS unit: the DN legs' current at drain = vctrl
Nnr1 x ibias snr vss nmos_lvt nfin=2 l=42n $ replica NMOS unit
Nnr2 x ibias snr vss nmos_lvt nfin=2 l=42n $ replica NMOS unit
Nnr3 x ibias snr vss nmos_lvt nfin=2 l=42n $ replica NMOS unit
Nswdr2 snr vdd vss vss nmos_lvt nfin=2 l=21n $ always-on copy of the DN switch at 4/16 scale

* ---- amplifier: x (+) against vctrl (-), output vbp ----
* NMOS-pair OTA: works for vctrl above about 0.25 V
Nat vta ibias vss vss nmos_lvt nfin=2 l=42n $ tail: one unit (2.5 uA)
Na1 a1 x vta vss nmos_slvt nfin=2 l=42n $ input pair, slvt for headroom above the tail
Na2 vbp vctrl vta vss nmos_slvt nfin=2 l=42n $ input pair
Nal1 a1 a1 vdd vdd pmos_lvt nfin=2 l=42n $ mirror load, diode side
Nal2 vbp a1 vdd vdd pmos_lvt nfin=2 l=42n $ mirror load, output side
* PMOS-pair OTA: works for vctrl below about 0.45 V
Nbt vtb vpt vdd vdd pmos_lvt nfin=2 l=42n $ tail: one unit from the PMOS bias
Nb1 b1 x vtb vdd pmos_slvt nfin=2 l=42n $ input pair, slvt for headroom below the tail
Nb2 vbp vctrl vtb vdd pmos_slvt nfin=2 l=42n $ input pair
Nbl1 b1 b1 vss vss nmos_lvt nfin=2 l=42n $ mirror load, diode side
Nbl2 vbp b1 vss vss nmos_lvt nfin=2 l=42n $ mirror load, output side
* PMOS bias for the second tail: one NMOS unit into a PMOS diode
Npbn vpt ibias vss vss nmos_lvt nfin=2 l=42n $ one unit of ibias
Npbd vpt vpt vdd vdd pmos_lvt nfin=2 l=42n $ PMOS diode, same finger as the tail
Cvp vbp vdd {1p*cscale} $ dominant pole of the replica loop; holds vbp against the switch kicks

* ---- leg enables: s = en AND trim (base: en) ----
Nep enb en vdd vdd pmos_lvt nfin=1 l=21n $ logic inverter, minimum
Nen enb en vss vss nmos_lvt nfin=1 l=21n $ logic inverter, minimum
Nebp eb enb vdd vdd pmos_lvt nfin=1 l=21n $ en buffered, base leg enable
Nebn eb enb vss vss nmos_lvt nfin=1 l=21n $ en buffered
* trim k: kb = NAND(en, trim_k), k = not kb
Nk3p1 k3b en vdd vdd pmos_lvt nfin=1 l=21n $ NAND2, minimum
Nk3p2 k3b trim3 vdd vdd pmos_lvt nfin=1 l=21n $ NAND2
Nk3n1 k3b en k3s vss nmos_lvt nfin=1 l=21n $ NAND2
Nk3n2 k3s trim3 vss vss nmos_lvt nfin=1 l=21n $ NAND2
Nk3ip k3 k3b vdd vdd pmos_lvt nfin=1 l=21n $ inverter
Nk3in k3 k3b vss vss nmos_lvt nfin=1 l=21n $ inverter
Nk2p1 k2b en vdd vdd pmos_lvt nfin=1 l=21n $ NAND2
Nk2p2 k2b trim2 vdd vdd pmos_lvt nfin=1 l=21n $ NAND2
Nk2n1 k2b en k2s vss nmos_lvt nfin=1 l=21n $ NAND2
Nk2n2 k2s trim2 vss vss nmos_lvt nfin=1 l=21n $ NAND2
Nk2ip k2 k2b vdd vdd pmos_lvt nfin=1 l=21n $ inverter
Nk2in k2 k2b vss vss nmos_lvt nfin=1 l=21n $ inverter
Nk1p1 k1b en vdd vdd pmos_lvt nfin=1 l=21n $ NAND2
Nk1p2 k1b trim1 vdd vdd pmos_lvt nfin=1 l=21n $ NAND2
Nk1n1 k1b en k1s vss nmos_lvt nfin=1 l=21n $ NAND2
Nk1n2 k1s trim1 vss vss nmos_lvt nfin=1 l=21n $ NAND2
Nk1ip k1 k1b vdd vdd pmos_lvt nfin=1 l=21n $ inverter
Nk1in k1 k1b vss vss nmos_lvt nfin=1 l=21n $ inverter
Nk0p1 k0b en vdd vdd pmos_lvt nfin=1 l=21n $ NAND2
Nk0p2 k0b trim0 vdd vdd pmos_lvt nfin=1 l=21n $ NAND2
Nk0n1 k0b en k0s vss nmos_lvt nfin=1 l=21n $ NAND2
Nk0n2 k0s trim0 vss vss nmos_lvt nfin=1 l=21n $ NAND2
Nk0ip k0 k0b vdd vdd pmos_lvt nfin=1 l=21n $ inverter
Nk0in k0 k0b vss vss nmos_lvt nfin=1 l=21n $ inverter

* ---- gate switches: each leg's gates to its bias when enabled, pulled off otherwise ----
* UP legs: transmission gate vbp -> gp (no DC current: any conduction holds the level),
* PMOS pull-up to vdd while the leg is off. DN legs: transmission gate ibias -> gn, NMOS
* pull-down while off. Minimum devices: they only charge a few femtofarads of gates.
Ntpnb gpb eb vbp vss nmos_lvt nfin=1 l=21n $ base UP gate switch, NMOS half
Ntppb gpb enb vbp vdd pmos_lvt nfin=1 l=21n $ base UP gate switch, PMOS half
Nofpb gpb eb vdd vdd pmos_lvt nfin=1 l=21n $ base UP gates to vdd (off) when disabled
Ntnnb gnb eb ibias vss nmos_lvt nfin=1 l=21n $ base DN gate switch, NMOS half
Ntnpb gnb enb ibias vdd pmos_lvt nfin=1 l=21n $ base DN gate switch, PMOS half
Nofnb gnb enb vss vss nmos_lvt nfin=1 l=21n $ base DN gates to vss (off) when disabled
Ntpn3 gp3 k3 vbp vss nmos_lvt nfin=1 l=21n $ trim3 UP gate switch, NMOS half
Ntpp3 gp3 k3b vbp vdd pmos_lvt nfin=1 l=21n $ trim3 UP gate switch, PMOS half
Nofp3 gp3 k3 vdd vdd pmos_lvt nfin=1 l=21n $ trim3 UP gates to vdd (off) when disabled
Ntnn3 gn3 k3 ibias vss nmos_lvt nfin=1 l=21n $ trim3 DN gate switch, NMOS half
Ntnp3 gn3 k3b ibias vdd pmos_lvt nfin=1 l=21n $ trim3 DN gate switch, PMOS half
Nofn3 gn3 k3b vss vss nmos_lvt nfin=1 l=21n $ trim3 DN gates to vss (off) when disabled
Ntpn2 gp2 k2 vbp vss nmos_lvt nfin=1 l=21n $ trim2 UP gate switch, NMOS half
Ntpp2 gp2 k2b vbp vdd pmos_lvt nfin=1 l=21n $ trim2 UP gate switch, PMOS half
Nofp2 gp2 k2 vdd vdd pmos_lvt nfin=1 l=21n $ trim2 UP gates to vdd (off) when disabled
Ntnn2 gn2 k2 ibias vss nmos_lvt nfin=1 l=21n $ trim2 DN gate switch, NMOS half
Ntnp2 gn2 k2b ibias vdd pmos_lvt nfin=1 l=21n $ trim2 DN gate switch, PMOS half
Nofn2 gn2 k2b vss vss nmos_lvt nfin=1 l=21n $ trim2 DN gates to vss (off) when disabled
Ntpn1 gp1 k1 vbp vss nmos_lvt nfin=1 l=21n $ trim1 UP gate switch, NMOS half
Ntpp1 gp1 k1b vbp vdd pmos_lvt nfin=1 l=21n $ trim1 UP gate switch, PMOS half
Nofp1 gp1 k1 vdd vdd pmos_lvt nfin=1 l=21n $ trim1 UP gates to vdd (off) when disabled
Ntnn1 gn1 k1 ibias vss nmos_lvt nfin=1 l=21n $ trim1 DN gate switch, NMOS half
Ntnp1 gn1 k1b ibias vdd pmos_lvt nfin=1 l=21n $ trim1 DN gate switch, PMOS half
Nofn1 gn1 k1b vss vss nmos_lvt nfin=1 l=21n $ trim1 DN gates to vss (off) when disabled
Ntpn0 gp0 k0 vbp vss nmos_lvt nfin=1 l=21n $ trim0 UP gate switch, NMOS half
Ntpp0 gp0 k0b vbp vdd pmos_lvt nfin=1 l=21n $ trim0 UP gate switch, PMOS half
Nofp0 gp0 k0 vdd vdd pmos_lvt nfin=1 l=21n $ trim0 UP gates to vdd (off) when disabled
Ntnn0 gn0 k0 ibias vss nmos_lvt nfin=1 l=21n $ trim0 DN gate switch, NMOS half
Ntnp0 gn0 k0b ibias vdd pmos_lvt nfin=1 l=21n $ trim0 DN gate switch, PMOS half
Nofn0 gn0 k0b vss vss nmos_lvt nfin=1 l=21n $ trim0 DN gates to vss (off) when disabled
* ---- wire load on every local net (and on vctrl, which the pump drives) ----
Cw1 sd vss {cwire}
Cw2 sn vss {cwire}
Cw3 sp vss {cwire}
Cw4 spr vss {cwire}
Cw5 x vss {cwire}
Cw6 snr vss {cwire}
Cw7 vta vss {cwire}
Cw8 a1 vss {cwire}
Cw9 vbp vss {cwire}
Cw10 vtb vss {cwire}
Cw11 b1 vss {cwire}
Cw12 vpt vss {cwire}
Cw13 enb vss {cwire}
Cw14 eb vss {cwire}
Cw15 k3b vss {cwire}
Cw16 k3s vss {cwire}
Cw17 k3 vss {cwire}
Cw18 k2b vss {cwire}
Cw19 k2s vss {cwire}
Cw20 k2 vss {cwire}
Cw21 k1b vss {cwire}
Cw22 k1s vss {cwire}
Cw23 k1 vss {cwire}
Cw24 k0b vss {cwire}
Cw25 k0s vss {cwire}
Cw26 k0 vss {cwire}
Cw27 gpb vss {cwire}
Cw28 gp3 vss {cwire}
Cw29 gp2 vss {cwire}
Cw30 gp1 vss {cwire}
Cw31 gp0 vss {cwire}
Cw32 gnb vss {cwire}
Cw33 gn3 vss {cwire}
Cw34 gn2 vss {cwire}
Cw35 gn1 vss {cwire}
Cw36 gn0 vss {cwire}
Cw37 vctrl vss {cwire}
.ends cp
