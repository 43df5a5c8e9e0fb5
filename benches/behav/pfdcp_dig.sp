* pfdcp_dig: behavioural tristate PFD (two XSPICE flip-flops, AND reset with
* a delay) and an ideal pump of +-icp, a design step only. Every digital
* delay is set (XSPICE defaults to 1 ns).
.subckt pfdcp_dig ref fb vctrl vdd vss icp=40u trst=60p vth=0.35
aadc [ref fb] [dref dfb] adcb
aone one pu
aff1 one dref zz drst dup dupb dffm
aff2 one dfb zz drst ddn ddnb dffm
aand [dup ddn] drst andm
azz zz pd
adac [dup ddn] [up dn] dacb
Bcp vss vctrl I = {icp*(v(up,vss) - v(dn,vss))}
.model adcb adc_bridge(in_low={vth} in_high={vth} rise_delay=1e-13 fall_delay=1e-13)
.model dacb dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)
.model dffm d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model andm d_and(rise_delay={trst} fall_delay=1e-12)
.model pu d_pullup(load=1e-15)
.model pd d_pulldown(load=1e-15)
.ends pfdcp_dig
