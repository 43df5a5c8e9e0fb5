* liftring: the analog top of the 4 GHz charge-pump ring PLL (a level above the leaves;
* .include-d by benches after the leaf cells and netlist/vco.sp, includes nothing itself).
*
*  ref -> pfd -> cp -> vctrl (lpf, vpreset, vmon) -> vco -> ckp/ckn -> d2s -> div2 -> cnt -> fb
*                                                              \-> d2s -> obuf -> clk_out
*
* Ports as doc/interfaces.md, except the supply: four supply domains in place of one vdd,
* as a PLL keeps its quiet analog (ring, pump) apart from its switching logic (divider,
* output buffer); a bench ties them to one supply value and reads each block's power from
* its own source.
*   vdd_vco : vco (vco_vi, vco_bias, four stages, four banks)
*   vdd_cp  : pfd, cp, vpreset, vmon
*   vdd_div : d2s for the divider, div2, cnt
*   vdd_obuf: d2s for the output, obuf
* The logic's outputs (band, trim, m, hold, pump_en) and inputs (lo, hi, fb) stay ports
* until the logic lands. rst_n enables the ring's V-to-I and the window monitor and
* releases the divider: the ring and the count start together at the release of reset.
* The pump's bias is the ring's own tail copy (itail_cp into cp's ibias): bandwidth by ratio.
.subckt liftring ref rst_n band3 band2 band1 band0 trim3 trim2 trim1 trim0 m1 m0 hold
+ pump_en lo hi fb vctrl clk_out vdd_vco vdd_cp vdd_div vdd_obuf vss
* phase detector and pump: ref against the counter's fb, the pump copies the ring's current
Xpfd ref fb up upb dn dnb vdd_cp vss pfd
Xcp up upb dn dnb icpb trim3 trim2 trim1 trim0 pump_en vctrl vdd_cp vss cp
* the control node: filter, preset switch (band search point), window monitor
Xlpf vctrl vss lpf
Xpre hold vctrl vdd_cp vss vpreset
Xmon vctrl rst_n lo hi vdd_cp vss vmon
* the ring with its bank; itail_cp sources the pump's bias
Xvco vctrl rst_n band3 band2 band1 band0 ckp ckn icpb vdd_vco vss vco
* the feedback divider: ring swing to CMOS, TSPC /2, counter /M (N = 2M)
Xd2sd ckp ckn ckd vdd_div vss d2s
Xdiv2 ckd rst_n ck2 ck2b vdd_div vss div2
Xcnt ck2 m1 m0 rst_n fb vdd_div vss cnt
* the output path: its own d2s into the tapered buffer (clock root load is the bench's)
Xd2so ckp ckn cko vdd_obuf vss d2s
Xobuf cko clk_out vdd_obuf vss obuf
* estimated wire load on every local net
Cw1 up vss {cwire}
Cw2 upb vss {cwire}
Cw3 dn vss {cwire}
Cw4 dnb vss {cwire}
Cw5 icpb vss {cwire}
Cw6 ckp vss {cwire}
Cw7 ckn vss {cwire}
Cw8 ckd vss {cwire}
Cw9 ck2 vss {cwire}
Cw10 ck2b vss {cwire}
Cw11 cko vss {cwire}
.ends liftring
