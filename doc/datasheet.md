# liftring datasheet

liftring is a 4 GHz integer-N charge-pump ring PLL for a network-on-chip clock, on ASAP7
0.7 V FinFETs. A 250 MHz reference is multiplied by N = 14, 16, 18 or 20 to 3.5–5.0 GHz.
The ring is a four-stage differential ring with symmetric loads and replica bias, tuned
through a V-to-I converter and a 4-bit MOS capacitor bank. The pump copies the ring's tail
current, so the loop bandwidth holds by ratio, and the control logic measures the ring's
gain after the band search and trims the pump from it. The design is pre-layout, on the
kit's predictive BSIM-CMG models, with junction areas and estimated wire loads.

Each figure below names its source and its run. The sources are **model** (the
real-number loop model fitted at the corner by the model bench), **bench** (a block bench
on transistors), **loop** (the closed loop on transistors), **logic** (the RTL around the
model) and **dev** (a block designer's development deck, kept as a design figure only).
Every transistor figure is from the schematic, since nothing analog is drawn on ASAP7.

## 1. Operating conditions

The PLL is specified over the conditions in the table.

| item | value |
|---|---|
| reference | 250 MHz |
| divide ratio N | 14, 16, 18, 20 (N = 2M, M = 7..10) |
| output | 3.5–5.0 GHz; checked runs at N = 16, 4.0 GHz |
| supply | 0.70 V ± 5% |
| temperature | −40 to 125 °C |
| corners | tt (0.70 V, 25 °C, R and C nominal), ss_hot (0.665 V, 125 °C, R and C ×1.2), ff_cold (0.735 V, −40 °C, R and C ×0.8) |
| passives | ideal R and C with ±20% spread (the kit has none), 0.15 fF on each local net |
| control window | 0.30–0.70 VDD, preset 0.40 VDD (and 0.70 VDD for the gain measurement) |

## 2. Ports and registers

The analog blocks' ports are listed in doc/interfaces.md, and the control logic's ports,
register map, calibration sequence and trim rule in doc/registers.md.

## 3. Results against the specification

The table gives the worst figure of each row over the corners that judge it.

| row | limit | worst figure | where | source and run |
|---|---|---|---|---|
| vco_range_low | ≤ 3.5 GHz | 2.679 GHz | tt, 125 °C | bench: vco |
| vco_range_high | ≥ 5.0 GHz | 6.509 GHz | ss_hot, 125 °C | bench: vco |
| vco_band_overlap | ≥ 3% | 8.36% | ss_hot, 125 °C | bench: vco |
| vco_band_order | ≥ 1% | 3.62% | ss_hot, 125 °C | bench: vco |
| divider_margin | ≥ 10% | 90.8% | ss_hot, 125 °C | bench: vco |
| loop_bandwidth_min | ≥ 8 MHz | 9.30 MHz | ff_cold | model: model bench |
| loop_bandwidth_max | ≤ 12 MHz | 10.35 MHz | ss_hot | model: model bench |
| phase_margin | ≥ 55° | 61.4° | ss_hot | model: model bench |
| lock_time | ≤ 3 µs | 2.505 µs | tt | model: model bench |
| model_assertions | 0 | 0 | every corner | model: model bench |
| lock_transistors_typical | locked | locked | tt | loop: loop bench |
| lock_transistors_every_corner | locked | locked | every corner | loop: loop bench |
| power | ≤ 20 mW | 1.77 mW | tt | loop: loop bench, run (ii) |
| model_agreement | ≤ 20% | 4.5% | ff_cold | loop: loop bench, model against run (i) |
| logic_bench | 0 failures | 0 of 29 cases | — | logic: logic bench |
| logic_cases | ≥ 8 | 29 | — | logic: logic bench |
| logic_reset | 0 unknown outputs | 0 | — | logic: Icarus reset test |

Every figure in this table and in sections 4 to 6 is from CI's run of commit fa71e49
(`bash .ci/run` on a clean clone, 2026-12-21), whose `signoff run signoff/liftring.toml`
ended SIGNOFF OPEN with every failing item in signoff/pending. The
rows not listed are open and stand in signoff/pending with their reasons.

## 4. Calibration and lock (model)

The model bench measures the blocks at the corner, runs a cold start at every N with the
logic's own band search and trim, and takes the bandwidth and margin from the fitted
loop's open-loop response in the picked band, with the reference's half-period sampling
delay. The table gives its figures.

| corner | bands (N = 14, 16, 18, 20) | trim | bandwidth | phase margin | lock time |
|---|---|---|---|---|---|
| tt | 5, 8, 10, 12 | 8 | 9.85–10.11 MHz | ≥ 63.2° | ≤ 2.505 µs |
| ss_hot | 5, 8, 10, 12 | 17–19 | 9.75–10.35 MHz | ≥ 61.4° | ≤ 2.481 µs |
| ff_cold | 6, 8, 10, 12 | 4 | 9.30–9.50 MHz | ≥ 61.5° | ≤ 2.497 µs |

A change of N while locked relocks in 2.48–2.51 µs with no assertion failure. The gain at
the lock point is 1.12–1.30 times the gain averaged over the preset span that the logic
measures, which the trim rule allows for (doc/registers.md, section 4).

A part calibrated cold keeps its trim while it warms, and e about halves from −40 °C to
125 °C. By the loop equation f_c falls in proportion, from about 9.4 MHz to about 5 MHz,
and the margin stays near 63° (an estimate from the equation with the filter's zero and
pole, not a run). Only a new calibration re-trims the pump, and it drops lock while it runs.
Systems that see such a drift should request a calibration (a write of N or an override)
at a convenient time.

The lock detector needs 128 consecutive cycles with one fb edge each, so a loop that
slips once in 200 cycles never locks. A loop held 0.5% off target with the control inside
the window, which a real loop cannot sit in without pinning the control (and vmon then
blocks lock), would slip more rarely than once in 128 cycles and could be reported
locked.

## 5. Closed loop on transistors (loop)

The loop bench runs the loop at N = 16 in the two-run form at every corner. Run (i) settles
the loop from a 0.4 ns reference step with the PFD, pump, filter, preset, monitor, V-to-I
and bias on transistors and the ring and dividers behavioural, fitted at the corner. Run
(ii) runs every block on transistors from lock through a 40 ps step and judges the
correction by its charge. The table gives its figures.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band picked at the preset | 8 | 8 | 8 |
| run (i): settled within ±10 ps | 177 ns | 217 ns | 145 ns |
| run (i): last 16 cycles, mean and peak to peak | −3.9 ps, 2.8 ps | −21.8 ps, 6.2 ps | 0.07 ps, 1.3 ps |
| run (i): divided frequency error | −47 ppm | −103 ppm | −22 ppm |
| run (ii): charge against I_CP times the error | 0.996 | 0.994 | 1.000 |
| run (ii): power, every block, last 16 cycles | 1.77 mW | 1.29 mW | 2.60 mW |
| model against run (i), largest gap over the step | 3.4% | 2.3% | 4.5% |
| locked | 1 | 1 | 1 |

The whole loop on transistors at tt (`make loop-full`, doc/loop-full.md) settled within
±10 ps in 192 ns after a 405.6 ps step, ended with a mean of −0.65 ps and 0.81 ps peak to
peak, and drew 1.771 mW (VCO 1.568, output buffer 0.114, divider 0.066, PFD and pump
0.023). The model started from its state at the step followed it within 3.02% of the step.
These transients are noiseless, so none of their figures is random jitter.

## 6. VCO and divider (bench)

The vco bench measures every band at both window ends and the preset, the divider's
highest count and the control path at each corner and temperature end. The table gives
its figures on the netlists with junction areas (CI run of commit fa71e49).

| corner, temp | f_lo GHz | f_hi GHz | least overlap % | least step % | divider margin % | at rail % | start-up ns | control lag ° at 12 MHz |
|---|---|---|---|---|---|---|---|---|
| tt, −40 °C | 2.391 | 7.277 | 20.34 | 3.90 | 152.0 | 137.0 | 1.68 | 0.34 |
| tt, 125 °C | 2.679 | 7.113 | 9.43 | 3.79 | 126.4 | 117.5 | 3.72 | 0.51 |
| ss_hot, −40 °C | 2.365 | 6.657 | 18.26 | 3.73 | 112.5 | 101.6 | 1.59 | 0.37 |
| ss_hot, 125 °C | 2.629 | 6.509 | 8.36 | 3.62 | 90.8 | 84.1 | 3.53 | 0.53 |
| ff_cold, −40 °C | 2.337 | 7.639 | 20.79 | 4.08 | 211.3 | 191.5 | 1.22 | 0.32 |
| ff_cold, 125 °C | 2.616 | 7.452 | 9.51 | 3.98 | 180.3 | 168.5 | 4.43 | 0.51 |

The junction areas lowered f_hi by 4–6% and the divider's highest count from 18.3 to
12.4 GHz at ss_hot 125 °C. Every unused counter state recovers, and a mid-count ratio
change counts right, at every corner and temperature end.

## 7. PFD, pump, preset and monitor

The block figures in the table come from the model bench (at the corner) and from
development decks.

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| PFD reset pulse | 91.0 ps | 124.8 ps | 69.5 ps | model bench |
| divider delay, ring edge to fb | 86.4 ps | 118.1 ps | 66.0 ps | model bench |
| control path, pole and delay | 2.38 GHz, 27.5 ps | 1.89 GHz, 42.5 ps | 2.75 GHz, 15 ps | model bench |
| ring start-up from the enable | 2.11 ns | 3.53 ns | 1.20 ns | model bench |
| pump bias within 1% after the enable | 32.4 ns | 35.1 ns | 11.4 ns | model bench |
| pump copy at mid-window (trim 8) | 41.2 µA | 32.9 µA | 54.0 µA | dev |
| pump current departure across the window, ibias held (trims 0, 8, 31) | ≤ 3.96% | ≤ 4.60% | ≤ 3.79% | dev |
| pump at trim 31, mid-window | 100.5 µA | 80.2 µA | 131.7 µA | dev |
| preset held at 0.40 / 0.70 VDD | 0.4007 / 0.7012 VDD | 0.4049 / 0.6904 VDD | 0.3990 / 0.7063 VDD | dev |
| preset source resistance (limit 730 Ω × rscale) | 381 / 379 Ω | 501 / 535 Ω | 285 / 274 Ω | dev |
| preset leakage into vctrl, hold = 0, in the window | 0.11 nA | 1.13 nA | 0.18 nA | dev |

At trim 31 the pump still sinks at 0.2 VDD and still sources at 0.8 VDD (92 and 101 µA at
tt), so acquisition can drive vctrl past either vmon threshold. The pump bias takes 32–35 ns
to settle at tt and ss_hot, longer than the 20–25 ns first measured but well inside the
sequencer's 128 ns bias settle.

## 8. Changes from the original design

The original is the firm-IP charge-pump ring PLL of the thesis "Analog/Mixed-Signal IP
Design Flow for SoC Applications" (2003): 0.18 µm bulk CMOS at 1.8 V, a 250 MHz-class
output, a differential VCO whose control steered its loads directly, a tristate PFD, a
switch-in-source pump and a second-order passive filter. The table lists each change and
its reason.

| change | reason |
|---|---|
| supply 1.8 V → 0.7 V | the target process (ASAP7 FinFETs run at 0.7 V) |
| 0.18 µm bulk → ASAP7 FinFET (BSIM-CMG) | the target process, in which widths come in whole fins |
| load-steered delay cell → differential pair with symmetric loads and replica bias | at 0.7 V the loads leave under 0.2 V of control range; symmetric loads keep the delay linear in the tail current and reject supply noise |
| control through a V-to-I converter, the pump copying the ring's tail current | bandwidth by ratio, in which the current, band, N, process, supply and passive spread cancel; steering the loads directly left the loop gain following R·C, ±44% |
| one range → 4-bit switched MOS capacitor bank with band search | one ring cannot cover 3.5–5.0 GHz over corners within a 0.28 V window; the bank spans 3:1 at tt (design review DR-1) |
| pump trim from the gain measured after the band search, five bits (0.5–2.44×) | e = d ln f / d ln I halves from −40 °C to 125 °C, so no table fitted at one corner holds 8–12 MHz (RL-5, RL-6) |
| a second preset level (0.70 VDD) | the gain measurement needs two control voltages of known current ratio |
| output 250 MHz-class → 3.5–5.0 GHz by N = 14..20 | the network-on-chip clock of a switch ASIC |
| divider → TSPC ÷2 and a static ÷7..10 counter | the divider must count to 1.1 × the fastest band's top at every corner (DR-2) and start itself from any state (DR-7) |
| added: window monitor at 0.2 and 0.8 VDD, preset hold, lock and loss-of-lock detection, registers | calibration and status that a user of clocking IP expects; the preset settles C1 before the band search (DR-8) |

## 9. Deviations from the architecture

- vco_bias has no separate amplifier. The replica's biased PMOS takes its gate from the
  replica's own output, which holds the stage's low level at vbp with no offset and no
  added pole. vbp sits at 0.28–0.41 V, which leaves no headroom for an input pair.
- The top has four supply domains (vdd_vco, vdd_cp, vdd_div, vdd_obuf), so each group's
  power is read from its own source. Benches tie them to one supply.
- The pump trim is measured, not tabled, and the logic drives a second preset level
  (hsel).
- e is about 0.46 at tt, not 0.8, so the V-to-I is sized for I·R_VI = 0.59 V. K_VCO near
  4 GHz is 2.0–3.5 GHz/V over the corners.
- The counter has 254 transistors and sets most of the whole loop's simulation cost.
