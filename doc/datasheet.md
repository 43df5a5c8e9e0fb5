# liftring datasheet

4 GHz integer-N charge-pump ring PLL, ASAP7 0.7 V FinFET, pre-layout (schematic) on the
kit's predictive BSIM-CMG models. Every figure is marked with its source: **bench** (a block
bench on transistors), **loop** (a closed-loop run), **model** (the loop model, not built
yet) or **estimate**; and names the run that made it.

## Operating conditions

| item | value |
|---|---|
| reference | 250 MHz |
| divide ratio N | 14, 16, 18, 20 (N = 2M, M = 7..10) |
| output | 3.5–5.0 GHz; checked runs at N = 16, 4.0 GHz |
| supply | 0.70 V ± 5% |
| temperature | −40 to 125 °C |
| corners | tt (0.70 V, 25 °C, R and C nominal); ss_hot (0.665 V, 125 °C, R and C ×1.2); ff_cold (0.735 V, −40 °C, R and C ×0.8) |
| passives | ideal R and C with ±20% spread (ASAP7 has none); each local net 0.15 fF |
| control window | 0.30–0.70 VDD; preset 0.40 VDD |

## Changes from the original design, and why

The original is the firm-IP charge-pump ring PLL of the thesis "Analog/Mixed-Signal IP
Design Flow for SoC Applications" (2003): 0.18 µm bulk CMOS at 1.8 V, a 250 MHz-class
output, a differential VCO whose control steered its loads directly, a tristate PFD, a
switch-in-source pump and a second-order passive filter.

| change | why |
|---|---|
| supply 1.8 V → 0.7 V | the target process: ASAP7 FinFETs run at 0.7 V |
| 0.18 µm bulk → ASAP7 FinFET (BSIM-CMG) | the target process; widths come in whole fins |
| transmission-gate / load-steered delay cell → differential pair with symmetric loads and replica bias | at 0.7 V the loads leave under 0.2 V of control range; symmetric loads keep the delay linear in the tail current and reject supply and common-mode noise, and the replica sets the loads' bias |
| control through a V-to-I converter, the pump copying the ring's tail current | bandwidth by ratio: f_c ≈ x·e·(R/R_VI)·b/(b+1)·f_ref/2π, in which the current, band, N, process, supply and passive spread cancel; steering the loads directly left the loop gain following R·C, ±44% |
| one range → 4-bit switched MOS capacitor bank with band search | one ring cannot cover 3.5–5.0 GHz over corners within a 0.28 V control window; the bank spans 3:1 at tt so every corner covers the range (design review DR-1) |
| output centre 250 MHz → 3.5–5.0 GHz by N = 14..20 | the network-on-chip clock of a switch ASIC |
| divider → TSPC ÷2 and a static ÷7..10 counter | speed: the divider must count to 1.1 × the fastest band's top at every corner (DR-2); the counter loads a new ratio only at terminal count and starts itself from any state (DR-7) |
| window monitor thresholds at 0.2 and 0.8 VDD | outside the control window by more than three sigma of the comparators' offset, so a valid lock near a window end is not rejected (second review, case 3) |
| added: pump trim per band, control-window monitor, preset hold, lock and loss-of-lock detection, registers | calibration and status that a user of clocking IP expects; the preset settles C1 before the band search (DR-8) |

## Figures

Source key: **loop** = the loop bench (`signoff sim signoff/liftring.toml loop`, or its
whole-transistor form `make loop-full`); **vco** = the vco bench through signoff;
**dev** = a block designer's development deck (scratch folder, the corner's header written
by hand as signoff writes it; not a signoff bench, kept as a design figure only).
Every figure is from the schematic (no layout is drawn on ASAP7). Figures from the model and
from device-noise estimates come with the model (not built yet).

### Loop (tt, N = 16, 4.0 GHz)

| figure | value | source |
|---|---|---|
| lock from the preset band with a 0.4 ns reference lead | locked; settled to ±10 ps of the final mean in 181 ns (settling run) / 221 ns (whole transistor run) | loop (two-run form at tt; `make loop-full` at tt, doc/loop-full.md) |
| phase error in lock, last 16 reference cycles | mean −3.8 ps, 2.7 ps p-p (settling run); mean −0.85 ps, 1.05 ps p-p (whole run) | loop; a noiseless run: this is not random jitter |
| power, every transistor block, locked at 4 GHz | 1.82 mW: VCO 1.63, output buffer 0.11, divider 0.06, PFD + pump + preset + monitor 0.02 | loop (run (ii), every block on transistors) |
| band picked by the search at 0.4·VDD; control voltage at lock | band 7; 0.335 V (0.48·VDD) | loop (step (a)) |
| K_VCO in band 7 near 4 GHz | 3.46 GHz/V | loop (step (a)) |
| divider delay (ring edge to fb) | 74.9 ps | loop (step (a)) |

### VCO (vco bench; worst over tt, ss_hot, ff_cold at −40 and 125 °C)

| figure | value | source |
|---|---|---|
| lowest frequency (code 0, 0.3·VDD) | 2.37–2.74 GHz (row ≤ 3.5) | vco |
| highest frequency (code 15, 0.7·VDD) | 6.92–7.93 GHz (row ≥ 5.0) | vco |
| least overlap of adjacent codes | 7.96% at ss_hot 125 °C (row ≥ 3) | vco |
| steps between adjacent codes, mid-window | 3.73–9.97% | vco |
| code 15 with vctrl at VDD | 7.17–8.48 GHz (current limit in the V-to-I) | vco |
| control-path pole (V-to-I and bias), lag at 12 MHz | 1.56–2.58 GHz plus about 30 ps; 0.33–0.55° | vco |
| start-up from the enable (ring within 1% of its frequency) | 1.3–4.3 ns (noiseless: from a numerical seed) | vco |
| VCO power at 4 GHz | 1.14 (ss_hot) – 2.46 (ff_cold) mW; 1.63 mW at tt 25 °C | vco |
| pump bias copy itail_cp, mid-window | 32 (ss_hot) – 54 (ff_cold) µA; 40.8 µA at tt | vco |
| ring output levels | high 0.59–0.71 V, low 0.28–0.41 V; swing 0.21–0.37 V | vco |
| d ln f / d ln I (e) | about 0.46 (the architecture assumed 0.8): I·R_VI = 0.59 V, R_VI = 29.5 kΩ | dev |

### Divider and buffers

| figure | value | source |
|---|---|---|
| highest counted input frequency, M = 7 and 10 (lower bound of a 14% grid) | 18.3 GHz (ss_hot 125 °C) to 30.8 GHz (ff_cold −40 °C) | vco |
| unused counter states that fail to recover | 0 of 47 at every corner and temperature end | vco |
| mid-count ratio change 7↔10 | counts right | vco |
| d2s duty at the ring's levels | 50.5–52.4% | dev |
| power at tt: d2s each (4 GHz), div2, counter (2 GHz), obuf into 20 fF | 0.050, 0.003, 0.010, 0.062 mW | dev |

### PFD, pump, preset, monitor

| figure | value | source |
|---|---|---|
| pump UP and DN across the window with ibias held (40 µA, code 8) | ≤ 4.3% from mid-window, every corner and temperature end (row pump_window ≤ 10%, bench not built yet) | dev |
| pump current at 0.2 and 0.8·VDD | ≥ 0.886 of mid-window (code 8); ≥ 0.76 at 60 µA, code 15, ss 125 °C | dev |
| pump UP−DN, 16 mismatch seeds at ss_hot 125 °C | σ 4.8%, worst 11.0% | dev |
| PFD reset pulse | 72 ps (tt), 98 ps (ss_hot), 55 ps (ff_cold) | dev |
| up/dn delay match | 1.1–1.7 ps | dev |
| dead zone | none: charge linear down to ±2 ps, slope 1.00, at the three corners | dev |
| PFD at 4·f_ref (1 GHz), ss_hot | works | dev |
| preset: held voltage, source resistance | 0.392–0.407·VDD; 278–496 Ω (limit R/10 = 730 Ω ×rscale) | dev |
| preset leakage with hold = 0, ss_hot 125 °C | 0.6–3.1 nA (budget 100 nA) | dev |
| window monitor thresholds | lo 0.199–0.204·VDD, hi 0.794–0.796·VDD; 16 seeds: σ 13–15 mV, worst seeds lo 0.227·VDD, hi 0.765·VDD | dev |

## Deviations from the architecture, and why

- **vco_bias has no separate amplifier.** The replica's biased PMOS takes its gate from the
  replica's own output, which holds the stage's low level at vbp exactly, with no offset,
  no added pole and no input pair; vbp sits at 0.28–0.41 V, which leaves no headroom for an
  amplifier's input pair of either type at 0.665 V.
- **Four supply domains at the top level** (vdd_vco, vdd_cp, vdd_div, vdd_obuf), as a PLL
  keeps its quiet analog apart from its switching logic; benches tie them to one supply and
  read each group's power from its own source.
- **Window monitor at 0.2 and 0.8·VDD**, not 0.3 and 0.7 (second review, case 3).
- **e ≈ 0.46, not 0.8**: the V-to-I is sized from the measured oscillator gain
  (I·R_VI = 0.59 V); K_VCO near 4 GHz is 3.1–3.5 GHz/V. The filter keeps the architecture's
  starting values until the model refits the loop.
- **The counter is 254 transistors** (static binary down-counter, terminal-count and fb
  flops): the largest block and most of the whole loop's simulation cost.

