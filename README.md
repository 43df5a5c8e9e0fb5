# liftring

liftring is a 4 GHz integer-N charge-pump ring PLL for the network-on-chip clock of a
switch ASIC, on ASAP7 0.7 V FinFETs. A 250 MHz reference is multiplied by N = 14, 16, 18 or
20 to 3.5–5.0 GHz. It is carried from a published firm-IP charge-pump ring PLL (the thesis
"Analog/Mixed-Signal IP Design Flow for SoC Applications", 2003): a differential ring with
symmetric loads and replica bias, a tristate PFD and a switch-in-source pump. What 0.7 V
forces is new. The ring is tuned through a V-to-I converter whose current the pump copies
(bandwidth by ratio), a 4-bit MOS capacitor bank covers the corners, and the control logic
measures the ring's gain after its band search and trims the pump from it. The design is
pre-layout, on the kit's predictive models, as hand-written ngspice netlists, with
synthesisable SystemVerilog logic and a real-number SystemVerilog model of the loop.

```
 ref 250 MHz ──►┌─────┐ up/dn ┌────┐ icp ┌──────────┐ vctrl ┌─────────────────────────┐ ckp/ckn ┌─────┐ ┌──────┐ clk_out
                │ PFD │──────►│ CP │────►│ LPF R C1 │──┬───►│ VCO: V-to-I ─► 4 stages │────────►│ D2S ├►│ OBUF ├──► 4 GHz
   fb ─────────►│     │       └────┘     │      ∥C2 │  │    │ symmetric loads, replica│         └─────┘ └──────┘
    ▲           └─────┘   trim ▲ ▲ ibias └──────────┘  │    │ bias, 4-bit MOS bank    │
    │                          │ └─ copy of the ring's tail current ◄───────────────────┤
    │                          │       VPRESET (hold: 0.4 / 0.7 VDD) ─┤   VMON (0.2 / 0.8 VDD)
    │      ┌──────────────┐  ck2   ┌──────────────┐  ck   ┌─────┐    │
    └──────┤ counter ÷M   │◄───────┤ TSPC ÷2      │◄──────┤ D2S │◄── ckp/ckn        N = 2M, M = 7..10
           └──────┬───────┘        └──────────────┘       └─────┘    │
                  └─ fb ──► logic: sequencer, band search, gain-set trim, lock detector, registers (APB)
```

## 1. Results

The table gives each row of the specification with its worst figure over the corners that
judge it. Every figure is from the schematic with junction areas, in the doubled-wire view
that stands in for layout, from CI's run of commit d70c3da on a clean clone (section 2).
Every row of the specification is met. Three of the project's own drift rows (a part
calibrated at one temperature end and moved to the other) are not, and stand in
signoff/pending, so that run ended SIGNOFF OPEN.

| row | limit | worst figure | source |
|---|---|---|---|
| vco_range_low, vco_range_high | ≤ 3.5 GHz, ≥ 5.0 GHz | 2.62 GHz, 6.59 GHz | vco bench, every corner at −40 and 125 °C |
| vco_band_overlap, vco_band_order | ≥ 3%, ≥ 1% | 14.99%, 3.58% | vco bench |
| divider_margin | ≥ 10% | 86.3% | vco bench |
| ref_spur, static_phase_error | ≤ −35 dBc, ≤ 100 ps | −51.5 dBc at the logic's trim, 84.4 ps before trim | pfdcp bench, ss_hot, worst of 16 mismatch seeds |
| pump_window | ≤ 10% | 4.59% | pfdcp bench, bias held at its mid-window copy |
| loop_bandwidth_min, loop_bandwidth_max | 8–12 MHz | 8.78–10.14 MHz | model bench, every N after the logic's trim |
| phase_margin | ≥ 55° | 61.5° | model bench |
| lock_time | ≤ 3 µs | 2.481 µs | model bench, noiseless cold start with band search and trim |
| model_assertions | 0 | 0 | model bench |
| random_jitter | ≤ 4 ps | 2.97 ps at tt (3.29 ps at ss_hot) | estimate from device noise: the jitter budget in the model bench |
| lock_transistors_typical, lock_transistors_every_corner | locked | locked at tt, ss_hot, ff_cold | loop bench (two-run form) |
| power | ≤ 20 mW | 2.54 mW | loop bench, every block on transistors, tt |
| model_agreement | ≤ 20% | 4.3% | loop bench, model against both transistor runs, the worse one (at ss_hot) |
| jitter_fom (stretch) | ≤ −218 dB | −226.5 dB | estimate: budget's jitter with the loop run's power |
| logic_bench, logic_cases, logic_reset | 0, ≥ 8, 0 | 0 failures in 63 cases, 0 unknown outputs | logic bench (Verilator around the model; Icarus reset test) |
| logic_setup_slack, logic_hold_slack | ≥ 0 ns | 0.851 ns, 0.019 ns | flow bench, slow and fast Liberty corners, 5% derate, routed |
| logic_route_violations, logic_derate, logic_ref_period | 0, ≥ 5%, ≤ 4 ns | 0, 5%, 4.0 ns | flow bench |

The whole loop on transistors at tt (`make loop-full`) locks from a 0.4 ns step in 192 ns,
and the model follows it within 1.19% of the step (doc/loop-full.md, run of commit
a0f62bf in the doubled-wire view, about 114 CPU-minutes on a loaded machine). doc/datasheet.md holds the figures at every corner, doc/wire-loads.md and
doc/crossings.md the single-load view and the crossings, and doc/design_review.rst the
review findings and what covers each.

![phase noise by source at tt](doc/img/phase_noise_tt.png)

## 2. Sign-off and CI

The project's sign-off is `signoff`, a tool the project needs, installed on the machine
kind and not part of this repository. `signoff run signoff/liftring.toml` runs every bench
at the typical, slow and fast corners and holds each figure to the specification's limits
(signoff/liftring.limits.toml, an equal copy of the locked limits). Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, the list of rows not met and parts not built yet, which CI prints.
`-D wires=1` runs the single-load view in its own folder.

CI (`bash .ci/run`) installs what the tests use and runs `make test`: the tests of the
project's own measurements, the pending list, then the whole sign-off. It prints each
bench run's CPU-minutes, the whole run's, and the yardstick with the ratio of the two.

CI's CPU budget is read against a yardstick from the same run, the vco bench at tt and
−40 °C, because machines here differ by about 2.5 times in speed. The whole run may take
at most 50 yardsticks, which is the architecture's 200 CPU-minutes where the yardstick
takes 4. CI fails when the yardstick's CPU line is missing or cannot be read.

CI's run of commit d70c3da on a clean clone (8 cores, empty HOME, 2026-12-23, nothing else
running) passed 553 tests and ended SIGNOFF OPEN: 38 of 41 spec items passed, every row of
the specification among them, and the five faults were caught. The three items left are the
project's drift rows, which the pending list holds. It took 39 minutes and 157.1
CPU-minutes, with a yardstick of 4.3, so 36.5 yardsticks. CI's run of commit 246e68b, on a
slower machine, took 62 minutes and 268.3 CPU-minutes, with a yardstick of 10.2, so 26.3
yardsticks. doc/attempts/ci_cpu_budget.md keeps the earlier figures as they were read.
signoff/pending lists the bandwidth and the lock point after a temperature move (the
model bench's drift rows), the crossings run outside CI, where the drift rows and one
static phase error miss (the datasheet, section 9; the crossings record predates that
figure), lock on a loop that slips more slowly than 0.45% (the lock detector
sees only the sign of the phase error), the published flicker case, and the next steps'
parts.

## 3. Use

The tools below must be on the PATH, and the ASAP7 kit under `$PDK_ROOT`: ngspice 45,
Verilator 5, Icarus Verilog 13, Yosys, `signoff` and Python 3 (matplotlib for `make plots`).
`bash .ci/run` installs the rest (make by apt, numpy and pytest by pip) and stops with
"CI: missing tool" when one of them is absent. A new user then needs two commands, run from
the repository's root.

| command | what it does | time |
|---|---|---|
| `bash .ci/run` | installs what the tests use and runs `make test`: the tests of the measuring functions (`make unit`), the pending list and the whole sign-off, with each bench run's CPU-minutes | 39 min and 157.1 CPU-minutes on 8 cores, 36.5 yardsticks (section 2) |
| `make sim` | the main job: the model bench, then the closed loop on transistors at the typical corner, its rows and figures printed | about 18 CPU-minutes (the loop bench at tt in CI's run of commit 87ecbae) |

`make sim` exits 0 when every row of the loop bench is met at that corner. It prints the
first figures and the rows (`signoff sim` judges one bench and says "Not a sign-off"), and
every figure stands in build/signoff/liftring-w2.sim.loop/spec/loop/tt/command.log. To see
that the installation works without the whole sign-off, run `make unit` (about a minute).
A bench starts up to two ngspice runs at once, and `LIFTRING_JOBS=1` keeps it to one.

Other targets are listed below.

| command | what it does |
|---|---|
| `make unit` | the tests of the measuring functions |
| `make bench B=model CORNER=ss_hot` | any bench at one corner (vco, pfdcp, model, loop, logic); WIRES=1 for the single-load view |
| `make logic` | the logic bench |
| `make loop-full` | the whole loop on transistors at one corner (about 110 CPU-minutes at tt; doc/loop-full.md) |
| `make loop-reversed-trim` | the reversed pump trim on a copy, which the loop bench must reject |
| `make model-params` | the model's parameter sets in tests/cases/, from the model bench at each corner |
| `make plots` | the PNGs in doc/img from their generators in tools/ (tuning curves, lock transient, phase noise, cold start) |
| `make datasheet-tables DATASHEET_BUILD=FOLDER DATASHEET_RUN=NAME` | the datasheet's generated tables from a sign-off build folder, naming its run |
| `make flow` | the control logic through the kit's stock OpenROAD flow by one script, and the flow bench's figures |
| `make flow-plot` | the routed logic's layout as a PNG in doc/img |
| `make wire-loads DOUBLE=REPORT` | the whole configuration at single wire loads and doc/wire-loads.md against a doubled-load report (CI's) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, and doc/crossings.md |

## 4. Repository

The repository is laid out as the table shows.

| path | contents |
|---|---|
| netlist/ | one subcircuit a file: the leaf blocks and the levels above them (loopctl, vco with ring, liftring) |
| rtl/ | the control logic (liftring_ctrl and its modules) |
| model/ | the real-number loop model, its checker, the logic closed around it, and the jitter budget |
| benches/ | the command benches (vco, pfdcp, model, loop, logic), their plain ngspice decks (one folder a bench) and their measuring functions |
| flow/ | the logic's flow: configuration and constraints for the kit's stock OpenROAD flow, and the flow bench's script |
| signoff/ | the sign-off configuration, the locked limits' copy, the pending list |
| doc/ | datasheet, registers, interfaces, review table, failures, attempts at missed limits, loop and flow records, junction areas, crossings, wire loads, plots |
| tools/ | plot generators, the junction-area tool, the wire-load, crossings and datasheet tables |
| tests/ | tests of the measuring functions, cases, faults |
