# liftring block interfaces

The leaf blocks in netlist/ meet at the ports below. Currents that cross a block edge are
named with their direction, and the netlists follow the rules of section 1.

## 1. Netlist rules

- One subcircuit a file, `netlist/<block>.sp`, the file named as the subcircuit. The levels
  above the leaves (`netlist/vco.sp`, `netlist/liftring.sp`) `.include` nothing: benches
  include the leaves through `$SIGNOFF_NETLIST` and the levels above by path.
- Devices: ASAP7 BSIM-CMG cards `nmos_lvt|rvt|slvt`, `pmos_lvt|rvt|slvt`, instance names
  starting with `N`, width by `nfin`, `l=` from 21n (minimum) upwards. Every device line
  carries a short comment giving the reason for its size (`$ ...` at the line end).
- Resistors and capacitors are ideal (ASAP7 has none): every R is `{value*rscale}`, every
  C `{value*cscale}`. MOS capacitors (the band bank) are transistors and scale with process only.
- Every local net of a subcircuit carries `C... net vss {cwire}`. Ports are loaded by the
  block that owns them as outputs.
- No `.param` with a corner value inside a block: rscale, cscale, cwire, vtsigma and vdd come
  from the corner header. No delvtrand in a netlist: mismatch benches add it per device.
- Buses are listed most significant bit first: `band3 band2 band1 band0`,
  `trim4 trim3 trim2 trim1 trim0`, `m1 m0`. Logic levels are 0 and VDD.
- Supplies last: `... vdd vss`.

## 2. Ports

The table gives each block's ports in order.

| block | ports (in order) | notes |
|---|---|---|
| pfd | ref fb up upb dn dnb en vdd vss | up: 1 while ref leads; dn: 1 while fb leads; upb/dnb their complements for the pump's switches; en = 0 holds both flip-flops reset (loopctl ties it to pump_en) |
| cp | up upb dn dnb ibias trim4 trim3 trim2 trim1 trim0 en vctrl vdd vss | ibias: current **into** the pump from vco_vi (an NMOS diode to vss inside cp); I_CP = I(ibias)·(8 + trim)/16, trim 0..31: code 0 still pumps at half, code 8 at 1.0×, code 31 at 2.44×; en=0 stops both sources, vctrl untouched |
| lpf | vctrl vss | R = 7.3 kΩ·rscale in series with C1 = 13 pF·cscale, C2 = 0.37 pF·cscale across (starting values; refitted to the measured K_VCO) |
| vpreset | hold hsel vctrl vdd vss | hold=1: vctrl held at 0.4·VDD (hsel=0) or 0.7·VDD (hsel=1, for the gain measurement) through a transmission gate from a resistive divider, source resistance ≤ R/10; hold=0: divider off, gate off |
| vmon | vctrl en lo hi vdd vss | lo=1 when vctrl < 0.2·VDD, hi=1 when vctrl > 0.8·VDD: thresholds outside the control window by more than three sigma of the comparators' mismatch offset (second review, case 3); en=0: off, lo=hi=0 |
| vco_vi | vctrl en itail itail_cp vdd vss | I = I_0 + (vctrl − V_r)/R_VI; itail carries the ring's tail current reference to vco_bias; itail_cp **sources** the pump's copy into cp's ibias (40 µA at 4 GHz, mid-window, tt); en=0: off. en is driven by the top's rst_n (the ring starts at the release of reset) |
| vco_bias | itail vbp vbn vdd vss | replica stage and amplifier; vbn the stages' tail gate, vbp the symmetric loads' bias |
| vco_stage | inp inn outp outn vbp vbn vdd vss | differential pair, symmetric loads |
| capbank | outp outn band3 band2 band1 band0 vdd vss | switched MOS capacitors on one stage's outputs; band=1 removes capacitance (rising code faster) |
| d2s | inp inn out vdd vss | ring swing to CMOS |
| div2 | ck rstb q qb vdd vss | TSPC ÷2; rstb=0 holds it |
| cnt | ck m1 m0 rstb fb vdd vss | ÷M, M = 7 + m (7, 8, 9, 10); a new M loaded only at terminal count; self-starting from any state; fb rises once per M input cycles |
| obuf | in clk_out vdd vss | tapered chain into the clock root (20 fF, modelled in benches) |
| vco (level) | vctrl en band3 band2 band1 band0 ckp ckn itail_cp vdd vss | vco_vi, vco_bias, four vco_stage, four capbank |
| liftring (level) | ref rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 m1 m0 hold hsel pump_en lo hi fb vctrl clk_out vdd_vco vdd_cp vdd_div vdd_obuf vss | the analog top; the logic's outputs (band, trim, m, hold, hsel, pump_en) and inputs (lo, hi, fb) are its ports, joined to the logic (rtl/liftring_ctrl.sv) at the chip level. Four supply domains, as a PLL keeps its quiet analog apart from its switching logic: vdd_vco (the ring), vdd_cp (pfd, cp, vpreset, vmon), vdd_div (the divider's d2s, div2, cnt), vdd_obuf (the output d2s and obuf); benches tie them to one supply value and read each group's power from its own source |

## 3. Shared bench parameters

The control window [0.30, 0.70]·VDD and the preset 0.40·VDD are stated once for decks
(`benches/window.inc`: `vwin_lo`, `vwin_hi`, `vpre`) and once for scripts
(`benches/sim.py`: `VWIN_LO`, `VWIN_HI`, `VPRESET`).
