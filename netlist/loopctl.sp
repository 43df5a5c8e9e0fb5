* ============================================================================
*  loopctl.sp : phase detector, pump, filter, preset, monitor, ring bias
* ============================================================================
* The control part of the loop: the one text that the top and the loop bench's
* settling run both instantiate. vbp and vbn leave for the ring stages; the pump's
* bias is the V-to-I's tail copy (bandwidth by ratio). rst_n enables the V-to-I and
* the window monitor. pump_en also holds the PFD reset while the pump is off, so the
* first comparison after the loop closes starts from the idle state.
.subckt loopctl ref fb rst_n trim4 trim3 trim2 trim1 trim0 hold hsel pump_en lo hi
+ vctrl vbp vbn vdd_vco vdd_cp vss

* phase detector and pump
Xpfd ref fb up upb dn dnb pump_en vdd_cp vss pfd
Xcp  up upb dn dnb icpb trim4 trim3 trim2 trim1 trim0 pump_en vctrl vdd_cp vss cp

* control node
Xlpf vctrl vss lpf
Xpre hold hsel vctrl vdd_cp vss vpreset
Xmon vctrl rst_n lo hi vdd_cp vss vmon

* ring bias: V-to-I and replica
Xvi   vctrl rst_n itail icpb vdd_vco vss vco_vi
Xbias itail vbp vbn vdd_vco vss vco_bias

.ends loopctl
