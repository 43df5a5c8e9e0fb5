* pfd: tristate phase-frequency detector, two static resettable flip-flops (D = 1),
* NAND reset through a buffered delay, complementary outputs of matched delay.
* ports: ref fb up upb dn dnb vdd vss
*   up  = 1 from ref's rising edge until reset; dn = 1 from fb's rising edge until reset
*   upb, dnb: their complements, edge-aligned (the pump's PMOS switch takes upb, its NMOS switch dn)
* Each flip-flop is a master-slave pair of NAND latches: the master (m) is armed while
* clk = 0, the slave (q) sets on clk's rising edge when armed; rb = 0 clears both, and
* reset dominates, so a reset while clk = 1 leaves q = 0 until clk falls and rises again.
* Reset: rst = NAND(q_up, q_dn), four inverters of delay (rb). The delay keeps both
* outputs high long enough for the pump's sources to reach full current (no dead zone)
* and short enough for ref above 1 GHz.
* Static throughout: no dynamic node has to hold across the 4 ns reference period at 125 C.
.subckt pfd ref fb up upb dn dnb vdd vss
xffu ref rb qu vdd vss pfd_dff
xffd fb  rb qd vdd vss pfd_dff
* reset NAND: both flip-flops set
Nrp1 rst qu vdd vdd pmos_lvt nfin=2 l=21n $ NAND2 pull-up, as strong as the pull-down pair
Nrp2 rst qd vdd vdd pmos_lvt nfin=2 l=21n $ NAND2 pull-up
Nrn1 rst qu rs1 vss nmos_lvt nfin=2 l=21n $ NAND2 series pull-down, the q_up input
Nrn2 rs1 qd vss vss nmos_lvt nfin=2 l=21n $ NAND2 series pull-down, the q_dn input
* reset delay: four minimum inverters at 2x length; sets the overlap of up and dn
Ndp1 rd1 rst vdd vdd pmos_lvt nfin=1 l=42n $ delay inverter, long gate for delay per stage
Ndn1 rd1 rst vss vss nmos_lvt nfin=1 l=42n $ delay inverter
Ndp2 rd2 rd1 vdd vdd pmos_lvt nfin=1 l=42n $ delay inverter
Ndn2 rd2 rd1 vss vss nmos_lvt nfin=1 l=42n $ delay inverter
Ndp3 rd3 rd2 vdd vdd pmos_lvt nfin=1 l=42n $ delay inverter
Ndn3 rd3 rd2 vss vss nmos_lvt nfin=1 l=42n $ delay inverter
Ndp4 rb rd3 vdd vdd pmos_lvt nfin=3 l=21n $ drives both flip-flops' reset inputs (10 gates)
Ndn4 rb rd3 vss vss nmos_lvt nfin=2 l=21n $ drives the reset fan-out
* output drivers: q -> two inverters -> up; q -> always-on transmission gate -> inverter -> upb
xbu qu up upb vdd vss pfd_obuf
xbd qd dn dnb vdd vss pfd_obuf
Cw1 rst vss {cwire}
Cw2 rs1 vss {cwire}
Cw3 rd1 vss {cwire}
Cw4 rd2 vss {cwire}
Cw5 rd3 vss {cwire}
Cw6 rb  vss {cwire}
Cw7 qu  vss {cwire}
Cw8 qd  vss {cwire}
Cw9 up  vss {cwire}
Cw10 upb vss {cwire}
Cw11 dn  vss {cwire}
Cw12 dnb vss {cwire}
.ends pfd

* one D = 1 flip-flop with active-low reset rb, output q (rising-edge set)
.subckt pfd_dff clk rb q vdd vss
* clkb = not clk
Nip ckb clk vdd vdd pmos_lvt nfin=1 l=21n $ local inverter, one gate load
Nin ckb clk vss vss nmos_lvt nfin=1 l=21n $ local inverter
* sb = NAND(clkb, rb): arms the master while clk = 0 and no reset
Nap1 sb ckb vdd vdd pmos_lvt nfin=1 l=21n $ NAND2 pull-up
Nap2 sb rb  vdd vdd pmos_lvt nfin=1 l=21n $ NAND2 pull-up
Nan1 sb ckb sa1 vss nmos_lvt nfin=1 l=21n $ NAND2 pull-down
Nan2 sa1 rb vss vss nmos_lvt nfin=1 l=21n $ NAND2 pull-down
* master latch: m = NAND(sb, mb), mb = NAND(m, rb)
Nmp1 m sb vdd vdd pmos_lvt nfin=1 l=21n $ latch NAND pull-up
Nmp2 m mb vdd vdd pmos_lvt nfin=1 l=21n $ latch NAND pull-up
Nmn1 m sb ma1 vss nmos_lvt nfin=1 l=21n $ latch NAND pull-down
Nmn2 ma1 mb vss vss nmos_lvt nfin=1 l=21n $ latch NAND pull-down
Nbp1 mb m  vdd vdd pmos_lvt nfin=1 l=21n $ latch NAND pull-up
Nbp2 mb rb vdd vdd pmos_lvt nfin=1 l=21n $ latch NAND pull-up, reset forces mb = 1
Nbn1 mb m  mb1 vss nmos_lvt nfin=1 l=21n $ latch NAND pull-down
Nbn2 mb1 rb vss vss nmos_lvt nfin=1 l=21n $ latch NAND pull-down
* ssb = NAND3(clk, m, rb): the slave's set, on the timing path (wider)
Nsp1 ssb clk vdd vdd pmos_lvt nfin=1 l=21n $ NAND3 pull-up
Nsp2 ssb m   vdd vdd pmos_lvt nfin=1 l=21n $ NAND3 pull-up
Nsp3 ssb rb  vdd vdd pmos_lvt nfin=1 l=21n $ NAND3 pull-up
Nsn1 ssb clk ss1 vss nmos_lvt nfin=3 l=21n $ NAND3 stack, clk on top (last to arrive, fastest)
Nsn2 ss1 m   ss2 vss nmos_lvt nfin=3 l=21n $ NAND3 stack, three high for one-inverter drive
Nsn3 ss2 rb  vss vss nmos_lvt nfin=3 l=21n $ NAND3 stack
* slave latch: q = NAND(ssb, qb), qb = NAND(q, rb)
Nqp1 q ssb vdd vdd pmos_lvt nfin=2 l=21n $ set path: q rises through this device (timing path)
Nqp2 q qb  vdd vdd pmos_lvt nfin=1 l=21n $ latch pull-up
Nqn1 q ssb qa1 vss nmos_lvt nfin=2 l=21n $ latch pull-down
Nqn2 qa1 qb vss vss nmos_lvt nfin=2 l=21n $ latch pull-down, the reset path pulls q low here
Nwp1 qb q  vdd vdd pmos_lvt nfin=2 l=21n $ reset path: qb rises when rb falls
Nwp2 qb rb vdd vdd pmos_lvt nfin=2 l=21n $ reset path: rb = 0 forces qb = 1
Nwn1 qb q  qw1 vss nmos_lvt nfin=1 l=21n $ latch pull-down
Nwn2 qw1 rb vss vss nmos_lvt nfin=1 l=21n $ latch pull-down
Cw1 ckb vss {cwire}
Cw2 sb  vss {cwire}
Cw3 sa1 vss {cwire}
Cw4 m   vss {cwire}
Cw5 ma1 vss {cwire}
Cw6 mb  vss {cwire}
Cw7 mb1 vss {cwire}
Cw8 ssb vss {cwire}
Cw9 ss1 vss {cwire}
Cw10 ss2 vss {cwire}
Cw11 qa1 vss {cwire}
Cw12 qb  vss {cwire}
Cw13 qw1 vss {cwire}
.ends pfd_dff

* output driver: out = q after two inverters; outb = not q after an always-on
* transmission gate and one inverter, the gate standing in for the first inverter's delay
.subckt pfd_obuf q out outb vdd vss
Nop1 o1 q vdd vdd pmos_lvt nfin=2 l=21n $ first stage, light load on q
Non1 o1 q vss vss nmos_lvt nfin=1 l=21n $ first stage
Nop2 out o1 vdd vdd pmos_lvt nfin=4 l=21n $ drives the pump's switch gates and dummies
Non2 out o1 vss vss nmos_lvt nfin=3 l=21n $ drives the pump's switch gates and dummies
Ntn o2 vdd q vss nmos_lvt nfin=1 l=21n $ always-on gate, delay equal to the first inverter
Ntp o2 vss q vdd pmos_lvt nfin=1 l=21n $ always-on gate, passes the high level
Nop3 outb o2 vdd vdd pmos_lvt nfin=4 l=21n $ drives the pump's switch gates and dummies
Non3 outb o2 vss vss nmos_lvt nfin=3 l=21n $ drives the pump's switch gates and dummies
Cw1 o1 vss {cwire}
Cw2 o2 vss {cwire}
.ends pfd_obuf
