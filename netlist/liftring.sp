* ============================================================================
*  liftring.sp : analog top of the 4 GHz charge-pump ring PLL
* ============================================================================
* Four supply domains keep the quiet analog apart from the switching logic:
* vdd_vco (V-to-I, bias, ring), vdd_cp (PFD, pump, preset, monitor), vdd_div (the
* divider's d2s, div2, cnt) and vdd_obuf (the output d2s and obuf). rst_n releases
* the V-to-I, the monitor and the divider together.
.subckt liftring ref rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ m1 m0 hold hsel pump_en lo hi fb vctrl clk_out vdd_vco vdd_cp vdd_div vdd_obuf vss

* control: PFD, pump, filter, preset, monitor, ring bias
Xctl ref fb rst_n trim4 trim3 trim2 trim1 trim0 hold hsel pump_en lo hi vctrl vbp vbn
+ vdd_vco vdd_cp vss loopctl

* ring with its banks
Xring band3 band2 band1 band0 ckp ckn vbp vbn vdd_vco vss ring

* feedback divider: d2s, TSPC /2, counter /M
Xd2sd ckp ckn ckd vdd_div vss d2s
Xdiv2 ckd rst_n ck2 ck2b vdd_div vss div2
Xcnt  ck2 m1 m0 rst_n fb vdd_div vss cnt

* output path
Xd2so ckp ckn cko vdd_obuf vss d2s
Xobuf cko clk_out vdd_obuf vss obuf

* Nets of this level get no wire load here, because each is an output of a block that
* already loads it (ring stage, d2s, div2).
.ends liftring
