# liftring

A 4 GHz integer-N charge-pump ring PLL for the network-on-chip clock of a switch ASIC, on
ASAP7 0.7 V FinFETs: a 250 MHz reference multiplied by N = 14..20 (even) to 3.5–5.0 GHz.
It is carried from a published firm-IP charge-pump ring PLL (the thesis "Analog/Mixed-Signal
IP Design Flow for SoC Applications", 2003): a differential ring with symmetric loads and
replica bias, a tristate PFD and a switch-in-source pump. What 0.7 V forces is new: control
through a V-to-I converter with the pump copying the ring's current (bandwidth by ratio), a
4-bit MOS capacitor bank with band search, and a TSPC and static counter divider.
Pre-layout design on predictive models, as hand-written ngspice netlists.

```
 ref 250 MHz ──►┌─────┐ up/dn ┌────┐ icp ┌──────────┐ vctrl ┌─────────────────────────┐ ckp/ckn ┌─────┐ ┌──────┐ clk_out
                │ PFD │──────►│ CP │────►│ LPF R C1 │──┬───►│ VCO: V-to-I ─► 4 stages │────────►│ D2S ├►│ OBUF ├──► 4 GHz
   fb ─────────►│     │       └────┘     │      ∥C2 │  │    │ symmetric loads, replica│         └─────┘ └──────┘
    ▲           └─────┘         ▲        └──────────┘  │    │ bias, 4-bit MOS bank    │
    │                           └ ibias: copy of the ring's tail current ◄──────────────┤
    │                                       VPRESET (hold: 0.4 VDD) ─┤    VMON (0.2 / 0.8 VDD)
    │      ┌──────────────┐  ck2   ┌──────────────┐  ck   ┌─────┐
    └──────┤ counter ÷M   │◄───────┤ TSPC ÷2      │◄──────┤ D2S │◄── ckp/ckn        N = 2M, M = 7..10
           └──────────────┘        └──────────────┘       └─────┘
```

## Results

Pre-layout (schematic) figures on the kit's predictive models. Each figure names its run;
"signoff sim" runs are `signoff sim signoff/liftring.toml BENCH --corner C` of the commit
that the CI line below names, "CI" is that commit's `bash .ci/run` on a clean clone.

**The closed loop at tt** (N = 16, 4.0 GHz, from the preset band with the reference 0.4 ns
ahead; bench `loop`, `benches/measure.py`):

| row | limit | figure | run |
|---|---|---|---|
| lock_transistors_typical | locked = 1 | **1** (met) | CI form, two runs: (i) settling run, PFD, pump, filter, preset, monitor, V-to-I and bias on transistors, ring and dividers behavioural, fitted at tt: settled in 181 ns, last 16 cycles mean −3.8 ps, 2.7 ps p-p, −46 ppm; (ii) every block on transistors, 20 reference cycles started in lock 40 ps off: 16 ring cycles in every fb period, net UP charge +4.5 fC and vctrl +1.9 mV for a leading reference (right sign) |
| power | ≤ 20 mW | **1.82 mW** (met) | run (ii), every block on transistors, last 16 reference cycles: VCO 1.63, output buffer 0.11, divider 0.06, PFD + pump + preset + monitor 0.02 |
| (whole loop on transistors) | — | locked, settled in 221 ns, 1.821 mW | `make loop-full` at tt, 411 ns, 74.5 min (doc/loop-full.md); plot doc/img/lock_tt.png |
| lock_transistors_every_corner | locked = 1 | open | ss_hot: the whole deck's starting DC solution does not converge; ff_cold not run to the end (signoff/pending) |

**The VCO and divider** (bench `vco`, `benches/vco.py`: ring, bank, d2s loads, TSPC and
counter on transistors), every corner at both temperature ends (and tt at 25 °C):

| corner, temp | f_lo GHz (≤ 3.5) | f_hi GHz (≥ 5.0) | least overlap % (≥ 3) | least step % (≥ 1) | divider margin % (≥ 10) | divider at rail % (≥ 0)* | start-up ns (≤ 64)* | control lag ° at 12 MHz (≤ 3)* |
|---|---|---|---|---|---|---|---|---|
| tt, −40 °C | 2.44 | 7.63 | 20.3 | 3.98 | 212 | 193 | 1.52 | 0.35 |
| tt, 25 °C (`make tuning-plot`: signoff sim --at temp=25, not in CI) | 2.56 | 7.55 | 15.2 | 3.93 | 215 | 200 | 1.98 | 0.42 |
| tt, 125 °C | 2.74 | 7.48 | 9.0 | 3.88 | 218 | 206 | 3.61 | 0.52 |
| ss_hot, −40 °C | 2.42 | 7.05 | 18.2 | 3.82 | 196 | 181 | 1.49 | 0.39 |
| ss_hot, 125 °C | 2.70 | 6.92 | 8.0 | 3.73 | 165 | 156 | 3.39 | 0.55 |
| ff_cold, −40 °C | 2.37 | 7.93 | 20.7 | 4.14 | 289 | 264 | 1.30 | 0.33 |
| ff_cold, 125 °C | 2.66 | 7.75 | 9.2 | 4.06 | 249 | 235 | 4.34 | 0.53 |

\* the project's own rows from the second review of the plan (cases 5, 4 and 1); not locked
limits. Every unused counter state recovers and a mid-count ratio change counts right at
every corner and temperature end. Tuning curves at tt: doc/img/tuning_tt.png.

**Not built yet** (each a row of signoff/pending, printed by CI): the loop model and its rows
(bandwidth, phase margin, lock time, assertions, agreement), the jitter budget (random
jitter, figure of merit), the pfdcp bench (spur, static phase error, pump window), the logic
and its flow, the doubled-wire view, the four faults.

**CI** (`bash .ci/run` on a clean clone of commit ea8319d, and again of 1e9e50e with the same figures, 2026-12-20, 8 cores, empty HOME):
`signoff run` ended **SIGNOFF OPEN** in 31 minutes (spec check 1,842 s): lock, and 10 of 29
spec items passed (the five vco rows, the three second-review rows, lock_transistors_typical
and power); every other item stands in signoff/pending. The loop and vco figures above are
that run's, but for the tt 25 °C row.


## Sign-off

The project's sign-off is `signoff`, a tool this project needs (installed on the machine
kind; it is not part of this repository): `signoff run signoff/liftring.toml` runs every
bench at the typical, slow and fast corners and holds each figure to the specification's
limits (signoff/liftring.limits.toml, an equal copy of the locked limits). Only a last line
of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, the list of rows not met and parts not built yet, which `make test` prints.

## Use

| command | what it does |
|---|---|
| `make test` | what CI runs (`bash .ci/run` installs what it needs, then calls it): prints signoff/pending, then `signoff run signoff/liftring.toml` |
| `make sim` | the main job: the closed loop at the typical corner, its figures printed |
| `make vco CORNER=ss_hot` | the VCO and divider bench at one corner |
| `make bench B=loop CORNER=ff_cold` | any bench at one corner |
| `make loop-full` | the whole loop on transistors at one corner (too long for CI; recorded in doc/loop-full.md) |
| `make plots` | the PNGs in doc/img from their generators in tools/ |

Tools needed: ngspice (45), `signoff`, Python 3 with numpy (matplotlib for `make plots`),
the ASAP7 kit under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| netlist/ | one subcircuit a file: the leaf blocks (pfd, cp, lpf, vpreset, vmon, vco_vi, vco_bias, vco_stage, capbank, d2s, div2, cnt, obuf) and the levels above them (vco, liftring) |
| benches/ | the command benches (`vco.py` with `divider.py`; `measure.py`), the shared runner `sim.py`, `window.inc`; behav/: the behavioural ring and divider of the loop's settling run, fitted at each corner |
| signoff/ | the configuration, the locked limits' copy, the pending list |
| doc/ | datasheet, review table, failures, interfaces, attempts, plots |
| tools/ | plot generators |
| tests/ | cases (written here) and fixtures (from elsewhere); faults (later) |
