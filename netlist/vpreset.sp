* vpreset: holds vctrl at 0.4*VDD while hold = 1 (band search and bias settle, DR-8).
* status: first cut ready
* ports: hold vctrl vdd vss
* A resistive divider (R_top : R_bot = 3 : 2, switched at both rails) feeds vp; a transmission
* gate joins vp to vctrl. Source resistance (divider Thevenin + switches + gate) <= R/10 of the
* filter (730 ohm), so vctrl follows within a few ns and C1 charges through the filter's R.
* ASAP7 pass devices give 7-14 kohm a fin near 0.3 V, so the switches and the gate are wide and
* the divider is low: about 0.7 mA flows while hold = 1 (start-up only), none when hold = 0.
* hold = 0: both divider switches off (no current), the gate off, and vp pulled to vdd so that
* the gate's wide NMOS half sits at Vgs = -vctrl (deep cut-off: picoamps at 125 C); only the
* one-fin high-threshold PMOS half leaks (about 1 nA at ss, 125 C) against the 0.1 uA budget.
.subckt vpreset hold vctrl vdd vss
Nip holdb hold vdd vdd pmos_lvt nfin=2 l=21n $ hold inverter: drives the top switch and the gate's PMOS
Nin holdb hold vss vss nmos_lvt nfin=2 l=21n $ hold inverter
Nst t1 holdb vdd vdd pmos_lvt nfin=48 l=21n $ top switch: about 160 ohm, in the ratio with R_top (3 : 2 with the bottom)
Rtop t1 vp {450*rscale} $ divider top: with its switch 0.6 of the string
Rbot vp b1 {296*rscale} $ divider bottom: with its switch 0.4 of the string; Thevenin about 250 ohm
Nsb b1 hold vss vss nmos_lvt nfin=48 l=21n $ bottom switch: about 110 ohm, in the ratio with R_bot
Ntn vctrl hold vp vss nmos_slvt nfin=64 l=21n $ gate NMOS half: about 130 ohm at 0.28 V; deep off (Vgs = -vctrl) when hold = 0
Ntp vctrl holdb vp vdd pmos_rvt nfin=1 l=21n $ gate PMOS half: one high-threshold fin, the only off leakage
Npu vp hold vdd vdd pmos_rvt nfin=1 l=21n $ pulls vp to vdd when hold = 0 (keeps the NMOS half in deep cut-off)
Cw1 holdb vss {cwire}
Cw2 t1 vss {cwire}
Cw3 vp vss {cwire}
Cw4 b1 vss {cwire}
.ends vpreset
