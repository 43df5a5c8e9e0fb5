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

The table gives the worst figure of each row over the corners that judge it. Every
transistor figure is in the doubled-wire view (section 9).

| row | limit | worst figure | where | source and run |
|---|---|---|---|---|
| vco_range_low | ≤ 3.5 GHz | 2.674 GHz | tt, 125 °C | bench: vco |
| vco_range_high | ≥ 5.0 GHz | 6.472 GHz | ss_hot, 125 °C | bench: vco |
| vco_band_overlap | ≥ 3% | 8.39% | ss_hot, 125 °C | bench: vco |
| vco_band_order | ≥ 1% | 3.61% | ss_hot, 125 °C | bench: vco |
| divider_margin | ≥ 10% | 91.9% | ss_hot, 125 °C | bench: vco |
| ref_spur | ≤ −35 dBc | −55.1 dBc | ss_hot, seed 8 of 16 | bench: pfdcp |
| static_phase_error | ≤ 100 ps | 88.6 ps | ss_hot, seed 16 of 16 | bench: pfdcp |
| pump_window | ≤ 10% | 4.60% | ss_hot, DN at trim 0 | bench: pfdcp |
| loop_bandwidth_min | ≥ 8 MHz | 9.29 MHz | ff_cold | model: model bench |
| loop_bandwidth_max | ≤ 12 MHz | 10.14 MHz | ss_hot | model: model bench |
| phase_margin | ≥ 55° | 61.7° | ff_cold | model: model bench |
| lock_time | ≤ 3 µs | 2.509 µs | ss_hot | model: model bench |
| model_assertions | 0 | 0 | every corner | model: model bench |
| random_jitter | ≤ 4 ps | 2.82 ps | tt | estimate: jitter budget in the model bench |
| random_jitter_every_corner (stretch) | ≤ 4 ps | 3.18 ps | ss_hot | estimate: jitter budget |
| lock_transistors_typical | locked | locked | tt | loop: loop bench |
| lock_transistors_every_corner | locked | locked | every corner | loop: loop bench |
| power | ≤ 20 mW | 2.23 mW | tt | loop: loop bench, run (ii) |
| model_agreement | ≤ 20% | 3.1% | ff_cold | loop: loop bench, model against run (i) |
| jitter_fom (stretch) | ≤ −218 dB | −227.5 dB | tt | estimate: budget's jitter with run (ii)'s power |
| logic_bench | 0 failures | 0 of 29 cases | — | logic: logic bench |
| logic_cases | ≥ 8 | 29 | — | logic: logic bench |
| logic_reset | 0 unknown outputs | 0 | — | logic: Icarus reset test |

Every figure in this table and in sections 4 to 9 is from CI's run of commit f16c9f5 (`bash .ci/run` on a clean
clone, 2026-12-21), whose `signoff run signoff/liftring.toml` ended SIGNOFF OPEN with every
failing item in signoff/pending, unless the text names another run. The logic's flow rows
are not built yet and stand in signoff/pending.

## 4. Calibration and lock (model)

The model bench measures the blocks at the corner, runs a cold start at every N with the
logic's own band search and trim, and takes the bandwidth and margin from the fitted
loop's open-loop response in the picked band, with the reference's half-period sampling
delay. The table gives its figures.

| corner | bands (N = 14, 16, 18, 20) | trim | bandwidth | phase margin | lock time |
|---|---|---|---|---|---|
| tt | 5, 8, 10, 12 | 8 | 9.80–10.05 MHz | ≥ 63.5° | ≤ 2.505 µs |
| ss_hot | 5, 8, 10, 12 | 18 | 9.54–10.14 MHz | ≥ 62.0° | ≤ 2.509 µs |
| ff_cold | 6, 8, 10, 12 | 4 | 9.29–9.49 MHz | ≥ 61.7° | ≤ 2.501 µs |

A change of N while locked relocks in 2.48–2.51 µs with no assertion failure. The gain at
the lock point is 1.12–1.30 times the gain averaged over the preset span that the logic
measures, which the trim rule allows for (doc/registers.md, section 4). The model carries
the jitter budget's ring phase noise and pump noise current, drawn each reference cycle from
a fixed seed.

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
| band picked at the preset | 8 | 8 | 9 |
| run (i): settled within ±10 ps | 177 ns | 221 ns | 137 ns |
| run (i): last 16 cycles, mean and peak to peak | −4.7 ps, 2.5 ps | −23.0 ps, 6.3 ps | −1.8 ps, 0.4 ps |
| run (i): divided frequency error | −42 ppm | −105 ppm | −7 ppm |
| run (ii): charge against I_CP times the error | 0.994 | 0.995 | 0.988 |
| run (ii): power, every block, last 16 cycles | 2.23 mW | 1.65 mW | 3.03 mW |
| model against run (i), largest gap over the step | 1.6% | 2.9% | 3.1% |
| locked | 1 | 1 | 1 |

At tt the power divides into VCO 2.029 mW, output buffer 0.114, divider 0.065, and PFD and
pump 0.024. The whole loop on transistors at tt (`make loop-full`, doc/loop-full.md, run
before the bias chain's scaling and the doubled-wire view) settled within ±10 ps in 192 ns
after a 405.6 ps step, ended with a mean of −0.65 ps and 0.81 ps peak to peak, and drew
1.771 mW. The model started from its state at the step followed it within 3.02% of the
step. These transients are noiseless, so none of their figures is random jitter.

## 6. VCO and divider (bench)

The vco bench measures every band at both window ends and the preset, the divider's
highest count and the control path at each corner and temperature end. The table gives
its figures.

| corner, temp | f_lo GHz | f_hi GHz | least overlap % | least step % | divider margin % | at rail % | start-up ns | control lag ° at 12 MHz |
|---|---|---|---|---|---|---|---|---|
| tt, −40 °C | 2.387 | 7.244 | 20.36 | 3.89 | 153.2 | 138.2 | 1.09 | 0.09 |
| tt, 125 °C | 2.674 | 7.079 | 9.46 | 3.78 | 127.5 | 118.6 | 3.57 | 0.19 |
| ss_hot, −40 °C | 2.359 | 6.620 | 18.29 | 3.72 | 113.6 | 102.8 | 1.14 | 0.09 |
| ss_hot, 125 °C | 2.623 | 6.472 | 8.39 | 3.61 | 91.9 | 85.1 | 3.35 | 0.21 |
| ff_cold, −40 °C | 2.334 | 7.612 | 20.81 | 4.07 | 212.5 | 192.5 | 1.32 | 0.09 |
| ff_cold, 125 °C | 2.612 | 7.424 | 9.54 | 3.97 | 181.3 | 169.5 | 3.95 | 0.20 |

Every unused counter state recovers, and a mid-count ratio change counts right, at every
corner and temperature end. The bias chain's scaling (section 8) left every band within
0.1% and shortened the control path's lag, which is now mostly the ring's own delay.

## 7. PFD, pump, preset and monitor

The pfdcp bench holds the PFD, pump, filter, preset, monitor and V-to-I at lock, fed by a
reference and an fb through 200 Ω sources with 20 ps edges, over 16 mismatch seeds (each
transistor with its own threshold offset of sigma 15 mV). The static phase error is the fb
offset at which the pump's net charge per comparison is zero, before trim (code 8), and the
spur comes from the control ripple at 250 MHz at that offset with the ring's gain measured
in the bench (sideband = K_VCO · A / 2 f_ref). The table gives its figures and the block
figures of the model bench.

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| static phase error, worst of 16 seeds | — | 88.6 ps (seed 16) | — | pfdcp bench |
| reference spur, worst of 16 seeds | — | −55.1 dBc (seed 8) | — | pfdcp bench |
| ring gain at 4 GHz in the bench | — | 2.43 GHz/V | — | pfdcp bench |
| pump current departure across the window, bias held (trims 0, 8, 31) | 3.96% | 4.60% | 3.79% | pfdcp bench |
| vmon low and high trips, worst of 16 seeds | 23.1%, 75.4% VDD | 23.4%, 74.9% VDD | 23.1%, 75.6% VDD | pfdcp bench |
| PFD reset pulse | 111.7 ps | 156.7 ps | 82.9 ps | model bench |
| divider delay, ring edge to fb | 85.2 ps | 116.3 ps | 65.3 ps | model bench |
| ring start-up from the enable | 1.57 ns | 3.35 ns | 1.14 ns | model bench |
| pump bias within 1% after the enable's mid-swing | 33.1 ns | 35.5 ns | 12.1 ns | model bench |
| preset held at 0.40 / 0.70 VDD | 0.4007 / 0.7012 VDD | 0.4049 / 0.6904 VDD | 0.3990 / 0.7063 VDD | model bench |
| preset source resistance (limit 730 Ω × rscale) | 380 Ω | 536 Ω | 285 Ω | model bench |

The spur and static phase error are judged at ss_hot, where the specification states them,
so the bench runs its seeded lock decks there only. The doubled wire load on the PFD
lengthens the reset overlap and costs about 14 ps of static phase error (74.2 ps at single
loads, a development run of the bench at ss_hot). The spur at the top trim code is not run;
scaling the ripple with the pump current gives about −48 dBc (an estimate). At trim 31 the
pump still sinks at 0.2 VDD and still sources at 0.8 VDD, so acquisition can drive vctrl
past either vmon threshold. The pump bias settles well inside the sequencer's 128 ns bias
settle.

## 8. Random jitter (estimate)

ngspice has no periodic noise analysis, so the random jitter is an estimate from simulated
sensitivities and device noise, made by the jitter budget (model/budget.py) in the model
bench at every corner. The ring's impulse sensitivity comes from 20 charge kicks of 100 aC
into ckp in one transient against an unkicked twin, and the noise currents into that node
from .noise at 16 bias points over a cycle. The ring's bias chain (V-to-I and replica bias)
is a separate source referred to vctrl, and the pump's and the filter resistor's noise come
from .noise. Each is shaped by the fitted loop at N = 16 and integrated from 1 to 100 MHz.
The flicker part rests on the BSIM-CMG default noise coefficients, since the kit's cards set
none. The divider's and the reference's noise are left out (the architecture's budget gives
them 0.5 ps). The table gives the result by source.

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring, own devices | 1.48 ps | 2.42 ps | 1.13 ps |
| ring's bias chain | 2.13 ps | 1.70 ps | 2.04 ps |
| pump | 0.87 ps | 1.05 ps | 0.64 ps |
| filter resistor | 0.69 ps | 0.55 ps | 0.63 ps |
| total (rms sum) | 2.82 ps | 3.18 ps | 2.50 ps |
| ring free running at 1 MHz | −84.8 dBc/Hz | −80.7 dBc/Hz | −87.3 dBc/Hz |
| bias chain noise referred to vctrl, 1 MHz | 33.4 nV/√Hz | 40.8 nV/√Hz | 28.7 nV/√Hz |

With the loop run's power of 2.23 mW the figure of merit at tt is −227.5 dB. The first
budget gave 6.02 ps at tt, set by the bias chain's noise (88 nV/√Hz), and the chain was then
scaled to eight times its current with its resistors at an eighth (doc/attempts/random_jitter.md).
The plot shows the output's phase noise by source at tt.

![phase noise by source at tt](img/phase_noise_tt.png)

## 9. Doubled wire loads and crossings

Nothing analog is drawn on ASAP7, so the layout step is stood in for by doubling the wire
load on every local net of the ring stage and the PFD (2 × 0.15 fF), set by the
configuration's variable wires. CI judges that view, and `make wire-loads` runs the single
loads beside it and writes doc/wire-loads.md. The VCO and divider rows moved by at most 2.5%
of their margin (vco_range_high, 6.509 to 6.472 GHz). The PFD's doubled load costs about
14 ps of static phase error at ss_hot and lengthens the PFD's reset pulse at tt from 91 to
112 ps. doc/wire-loads.md gives every row at single and doubled loads, from a run of the
whole configuration at `-D wires=1` of commit f16c9f5 beside CI's run of the same commit.
Every row is met in both views. The largest loss of margin is in static_phase_error, 73.7 ps
at single loads against 88.6 ps, which uses 56% of its single-load margin. The bandwidth,
margin, lock time, jitter and power rows moved by less than 2.5% of their margins, apart from
the bandwidth's spread, which the band picked at each corner sets.

Each block's shortest bench was also run once at the crossings that the ranges allow
(doc/crossings.md, before the bias chain's scaling). At slow transistors, 0.665 V and
125 °C with every R and C ×0.8, the band overlap falls to 0.87%, the least bandwidth to
6.10 MHz and the lock time rises to 4.04 µs: the low R_VI takes the ring to its speed
ceiling. This crossing is open (signoff/pending, crossings). The other three crossings meet
every row measured.

## 10. Changes from the original design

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
| the V-to-I and the ring's reference diode at eight times their current, resistors at an eighth, the pump's copy unchanged | the bias chain's noise, referred to vctrl, set the random jitter at 6.0 ps at tt; scaled, the budget gives 2.8 ps (section 8) |

## 11. Deviations from the architecture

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
