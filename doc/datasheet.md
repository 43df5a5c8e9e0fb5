# liftring datasheet

liftring is a 4 GHz integer-N charge-pump ring PLL for a network-on-chip clock, on ASAP7
0.7 V FinFETs. A 250 MHz reference is multiplied by N = 14, 16, 18 or 20 to 3.5–5.0 GHz.
The ring is a four-stage differential ring with symmetric loads and replica bias, tuned
through a V-to-I converter and a 4-bit MOS capacitor bank. The pump copies the ring's tail
current, so the loop bandwidth holds by ratio, and the control logic measures the ring's
gain after the band search and trims the pump from it. The design is pre-layout, on the
kit's predictive BSIM-CMG models, with junction areas and estimated wire loads.

Each figure names its source and its run. The sources are **model** (the real-number loop
model fitted at the corner by the model bench), **bench** (a block bench on transistors),
**loop** (the closed loop on transistors), **estimate** (the jitter budget, from simulated
sensitivities and device noise) and **RTL** (the logic around the model). Every transistor
figure is from the schematic in the doubled-wire view (section 9), since nothing analog is
drawn on ASAP7.

The generated tables are from CI's run of commit 8d2698e (`bash .ci/run` on a clean clone,
8 cores, 2026-12-23, nothing else running). Its `signoff run signoff/liftring.toml` ended
SIGNOFF OPEN: every row of the specification is met and the five faults are caught, and
three of the project's four drift rows (section 4.1) are not met and stand on the pending
list. A figure in the text names its run, or else is from CI's run of commit e76f45e. The
pending list also holds the crossings run outside CI, lock on a loop that slips more
slowly than 0.45%, the published flicker case and spread spectrum.

## 1. Operating conditions

The PLL is specified over the conditions in the table.

| item | value |
|---|---|
| reference | 250 MHz, CMOS |
| divide ratio N | 14, 16, 18, 20 (N = 2M, M = 7..10) |
| output | 3.5–5.0 GHz CMOS into the clock root (20 fF); checked runs at N = 16, 4.0 GHz |
| supply | 0.70 V ± 5%, four domains (section 2.1) |
| temperature | −40 to 125 °C |
| corners | tt (0.70 V, 25 °C, R and C nominal), ss_hot (0.665 V, 125 °C, R and C ×1.2), ff_cold (0.735 V, −40 °C, R and C ×0.8); the VCO rows also at −40 and 125 °C at every corner |
| passives | ideal R and C with ±20% spread (the kit has none), 0.15 fF on each local net |
| mismatch | threshold offset of sigma 15 mV on every transistor, 16 fixed seeds |
| control window | 0.30–0.70 VDD, preset 0.40 VDD (0.70 VDD for the gain measurement) |
| window monitor | lo below 0.2 VDD, hi above 0.8 VDD |

## 2. Ports and registers

### 2.1 Analog top

The analog top (netlist/liftring.sp, subcircuit liftring) has the ports below, in order.
Its digital inputs come from the control logic at the chip level, and its lo, hi and fb
outputs go to it.

| port | direction | function |
|---|---|---|
| ref | in | 250 MHz reference |
| rst_n | in | reset, asserted low; its release starts the V-to-I, the monitor and the divider |
| band3..band0 | in | capacitor bank code, 0 slowest |
| trim4..trim0 | in | pump current I_CP = I(ibias) · (8 + trim)/16, trim 0..31 (0.5–2.44×) |
| m1, m0 | in | counter ratio M = 7 + m, N = 2M |
| hold, hsel | in | preset: hold = 1 holds vctrl at 0.40 VDD (hsel = 0) or 0.70 VDD (hsel = 1) |
| pump_en | in | charge pump enable; also holds the PFD reset while 0 |
| lo, hi | out | window monitor flags |
| fb | out | divided clock, f_VCO / N |
| vctrl | analog | control node, for observation only |
| clk_out | out | PLL output |
| vdd_vco | supply | V-to-I, ring bias and ring |
| vdd_cp | supply | PFD, pump, preset and monitor |
| vdd_div | supply | the divider's d2s, div2 and counter |
| vdd_obuf | supply | the output d2s and buffer |
| vss | ground | |

The leaf blocks' ports are listed in doc/interfaces.md.

### 2.2 Control logic

The control logic (rtl/liftring_ctrl.sv, module liftring_ctrl) runs on the reference and
has the ports below. The analog controls are driven from flops.

| port | dir | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference, the clock of every register |
| rst_n | in | 1 | reset, asserted low, asynchronous; released on ref_clk through two flops (the registers at once) |
| fb_clk | in | 1 | divided VCO clock, counted on both edges, and the clock of the reference-loss detector |
| vmon_lo, vmon_hi | in | 1, 1 | window monitor: vctrl below 0.2 VDD, above 0.8 VDD (asynchronous) |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 4, 8 | APB requester side |
| prdata, pready, pslverr | out | 8, 1, 1 | APB completer side, no wait states |
| band | out | 4 | capacitor bank code, 0 slowest |
| trim | out | 5 | pump current (8 + trim)/16 of the nominal copy |
| m_sel | out | 2 | counter ratio M = 7 + m_sel, N = 2M |
| hold, hsel | out | 1, 1 | preset: hold = 1 holds vctrl at 0.40 VDD (hsel = 0) or 0.70 VDD (hsel = 1) |
| pump_en | out | 1 | charge pump enable, changed on ref_clk's falling edge so that the PFD leaves reset half a period from the reference edges |
| lock | out | 1 | lock detector state |
| lol_irq | out | 1 | loss-of-lock flag, cleared by writing 1 to STATUS bit 1 |
| cal_done, cal_fail | out | 1, 1 | calibration finished and loop closed; calibration failed |

### 2.3 Registers

The register map, the calibration sequence and the trim rule are given in "liftring
control logic and registers" (doc/registers.md). Ten 8-bit registers on the APB hold the
divide ratio, the band and trim overrides, auto-recalibration, the status and the gain
measurement's counts.

STATUS reads 0x20 out of reset (busy set). A request for a new calibration (an accepted
write that changes N, an override change or an auto-recalibration) restarts a running band
search or gain count from idle. Lock's time-out is cleared only after lock has held for 1024
cycles. A second loss of lock within one calibration starts a new band search, and a third
sets cal_fail, so a loop that slips never holds lock for long.

A detector clocked by fb declares the reference lost on the third fb rising edge after the
last reference edge at most (about 13.6 ns in the worst of the model's cases), while the loop
is closed. It clears lock and pump_en and sets STATUS bit 6 (ref_loss, write 1 to clear)
without a reference edge, so the PFD is held in reset and C1 holds vctrl. When the reference
returns, the loop closes again from the PFD's idle state, with a band search only when vctrl
has left the window. The droop of C1 over the detection time and the drift in holdover are
rows of the pfdcp bench (section 7).

## 3. Results against the specification

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table rows; do not edit by hand -->
The table gives every row of the specification at every corner that judges it, from CI's run of commit d70c3da (configuration liftring-w2). The worst figure, which the row is judged by, is in bold. A row judged at both temperature ends gives the −40 °C figure, then the 125 °C one.

| row | limit | tt | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|
| vco_range_low | ≤ 3.5 GHz | 2.248 / **2.616** | 2.232 / 2.574 | 2.195 / 2.558 | bench: vco | met |
| vco_range_high | ≥ 5 GHz | 7.126 / 7.274 | **6.586** / 6.667 | 7.454 / 7.638 | bench: vco | met |
| vco_band_overlap | ≥ 3% | 26.43 / 16.15 | 25.16 / **14.99** | 26.44 / 16.19 | bench: vco | met |
| vco_band_order | ≥ 1% | 3.882 / 3.746 | 3.705 / **3.576** | 4.064 / 3.942 | bench: vco | met |
| divider_margin | ≥ 10% | 157.4 / 121.4 | 114.7 / **86.26** | 219.1 / 173.4 | bench: vco | met |
| ref_spur | ≤ −35 dBc | — | **−51.47** | — | bench: pfdcp, 16 mismatch seeds | met |
| static_phase_error | ≤ 100 ps | — | **84.41** | — | bench: pfdcp, 16 mismatch seeds | met |
| pump_window | ≤ 10% | 3.96 | **4.594** | 3.793 | bench: pfdcp, bias held | met |
| loop_bandwidth_min | ≥ 8 MHz | 9.044 | 9.706 | **8.784** | model: model bench | met |
| loop_bandwidth_max | ≤ 12 MHz | 9.608 | **10.14** | 8.929 | model: model bench | met |
| phase_margin | ≥ 55° | 63.71 | 61.91 | **61.46** | model: model bench | met |
| lock_time | ≤ 3 µs | **2.481** | 2.481 | 2.481 | model: model bench | met |
| model_assertions | ≤ 0 | **0** | 0 | 0 | model: model bench | met |
| random_jitter | ≤ 4 ps | **2.971** | — | — | estimate: model bench, jitter budget | met |
| random_jitter_every_corner (stretch) | ≤ 4 ps | 2.971 | **3.289** | 2.408 | estimate: model bench, jitter budget | stretch, met on the schematic |
| lock_transistors_typical | ≥ 1 | **1** | — | — | loop: loop bench, runs (i) and (ii) | met |
| lock_transistors_every_corner | ≥ 1 | **1** | 1 | 1 | loop: loop bench, runs (i) and (ii) | met |
| power | ≤ 20 mW | **2.545** | — | — | loop: loop bench, run (ii) | met |
| model_agreement | ≤ 20% | 3.24 | **4.29** | 2.5 | loop against model: loop bench, worse of runs (i) and (ii) | met |
| jitter_fom (stretch) | ≤ −218 dB | **−226.5** | — | — | estimate: loop bench, jitter budget with run (ii)'s power | stretch, met on the schematic |
| logic_bench | ≤ 0 | **0** | — | — | RTL: logic bench | met |
| logic_cases | ≥ 8 | **63** | — | — | RTL: logic bench | met |
| logic_reset | ≤ 0 | **0** | — | — | RTL: logic bench | met |
| logic_setup_slack | ≥ 0 ns | **0.851** | — | — | flow: logic flow | met |
| logic_hold_slack | ≥ 0 ns | **0.0192** | — | — | flow: logic flow | met |
| logic_route_violations | ≤ 0 | **0** | — | — | flow: logic flow | met |
| logic_derate | ≥ 5% | **5** | — | — | flow: logic flow | met |
| logic_ref_period | ≤ 4 ns | **4** | — | — | flow: logic flow | met |
<!-- end of generated table rows -->

The two stretch rows are printed and gate nothing.

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table own-rows; do not edit by hand -->
The project adds the rows below for cases of the design review, from CI's run of commit d70c3da. A row judged at both temperature ends gives the −40 °C figure, then the 125 °C one.

| row | limit | tt | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|
| vco_control_lag | ≤ 3° | 0.1502 / 0.2601 | 0.1831 / **0.2969** | 0.1326 / 0.2415 | bench: vco | met |
| vco_startup | ≤ 64 ns | 1.142 / 2.537 | 1.532 / **2.655** | 1.123 / 2.534 | bench: vco | met |
| divider_at_rail | ≥ 0% | 135 / 107.6 | 98.29 / **75.91** | 189.7 / 155.4 | bench: vco | met |
| divider_ratio_change | ≥ 1 | **1** / 1 | 1 / 1 | 1 / 1 | bench: vco | met |
| divider_recovery | ≤ 0 | **0** / 0 | 0 / 0 | 0 / 0 | bench: vco | met |
| bandwidth_after_drift_min | ≥ 8 MHz | 7.439 | 7.479 | **7.168** | model: model bench | open: unmet at every corner |
| bandwidth_after_drift_max | ≤ 12 MHz | 13.01 | **13.06** | 12.96 | model: model bench | open: unmet at tt and ff_cold |
| phase_margin_after_drift | ≥ 55° | 60.55 | **57.38** | 60.18 | model: model bench | met |
| lock_through_drift | ≤ 0 | **8904** | 0 | 0 | model: model bench | open: unmet at every corner |
| vmon_lo_trip | ≤ 30 % VDD | 23.14 | **23.38** | 23.12 | bench: pfdcp, 16 mismatch seeds | met |
| vmon_hi_trip | ≥ 70 % VDD | 75.38 | **74.88** | 75.62 | bench: pfdcp, 16 mismatch seeds | met |
| pfd_start_error | ≤ 100 ps | **22.76** | 17.29 | 19.99 | bench: pfdcp | met |
| ref_loss_droop | ≤ 30 mV | 8.541 | 8.953 | **12.22** | bench: pfdcp | met |
| holdover_drift | ≤ 5 mV | 1.778 | 1.568 | **2.628** | bench: pfdcp | met |
| loop_ring_gain | 0.9–1.1 | 0.9934 | 1 | **0.9923** | loop: loop bench, run (ii) | met |
<!-- end of generated table own-rows -->

## 4. Calibration and lock (model)

The model bench measures the blocks at the corner, runs a cold start at every N with the
logic's own band search and trim, and takes the bandwidth and margin from the fitted
loop's open-loop response in the picked band, with the reference's half-period sampling
delay. Each cold start is followed by a change of N once locked.

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table model; do not edit by hand -->
The model bench gives these figures at each corner, from CI's run of commit d70c3da.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band picked, N = 14, 16, 18, 20 | 6, 9, 11, 12 | 5, 8, 10, 12 | 7, 9, 11, 12 |
| pump trim, N = 14, 16, 18, 20 | 4, 4, 4, 5 | 10, 10, 10, 10 | 2, 2, 2, 2 |
| control voltage in lock | 0.41–0.46 VDD | 0.46–0.49 VDD | 0.44–0.49 VDD |
| pump current in lock | 27.1–31.7 µA | 34.7–36.2 µA | 30.9–33.0 µA |
| bandwidth | 9.04–9.61 MHz | 9.71–10.14 MHz | 8.78–8.93 MHz |
| least phase margin | 63.7° | 61.9° | 61.5° |
| cold start to lock, worst N | 2.481 µs | 2.481 µs | 2.481 µs |
| relock after an N change | 2.482 µs | 2.482 µs | 2.482–2.490 µs |
| assertion failures | 0 | 0 | 0 |
| PFD reset pulse | 117.1 ps | 164.3 ps | 86.6 ps |
| divider delay, ring edge to fb | 85.6 ps | 115.8 ps | 65.4 ps |
| ring start-up from the enable | 1.81 ns | 2.65 ns | 1.18 ns |
| pump bias within 1% after the enable | 33.3 ns | 35.7 ns | 12.4 ns |
| preset held, hsel = 0 and 1 | 0.4007, 0.7012 VDD | 0.4049, 0.6904 VDD | 0.3990, 0.7063 VDD |
| preset source resistance | 380 Ω | 536 Ω | 285 Ω |
<!-- end of generated table model -->

The plot shows a cold start at tt, N = 16, from the release of reset. The logic holds the
preset through the bias settle and the band search (trial codes 8, 12, 10 and 9, band 8
kept), counts the picked band at 0.70 VDD and at 0.40 VDD, sets the trim (8 at tt), closes
the loop at 1.96 µs and asserts lock at 2.909 µs. The loop has settled by about 2.2 µs, but
this run is noiseless, so the sign of the phase error never comes back after its first
crossing and the lock detector waits its 112 cycles (section 4). It is the model bench's
own testbench and parameter file from CI's run at tt, without the jitter budget's noise,
which the bench adds to the file only after its cold starts. It is run again with a trace
by `make cold-start-plot`, and it ends exactly as the bench's run did.

![cold start at tt](img/cold_start_tt.png)

The gain at the lock point is 1.12–1.30 times the gain averaged over the preset span that
the logic measures, which the trim rule allows for ("liftring control logic and
registers", section 4). The model carries the jitter budget's ring phase noise and pump
noise current, drawn each reference cycle from a fixed seed.

The lock detector needs 128 consecutive cycles with one fb edge each, and it watches the
sign of the phase error as well. A zero crossing that ends a run begun at a slip or at the
loop's closure holds lock off for 112 cycles, unless the sign comes back within them, as it
does in a settled loop with jitter. A loop with its control held inside the window and the
ring 0.45% or more off target therefore never locks, from any phase at the closure (no lock
in 384 closures at 0.70 to 0.80 VDD, both directions, three parameter sets; logic bench at
commit 7800428). A slower slip (0.1 to 0.4%) can still raise lock between two slips, with
0.42 to 1.94 ns of phase error, and so can a closure transient that turns the phase round
before the first slip. The next slip drops lock, and the third loss sets cal_fail. Both
stay on the pending list (lock_on_slow_slip). In the model's noiseless cold starts the sign
never comes back, so lock waits 112 cycles after the first crossing.

A band whose frequency at the 0.40 VDD preset lies less than one count (1.6%) below the
target can be kept by one search and dropped by the next, by fb's phase when the count
window opens, so a restarted search may end one band lower than a clean start. Both bands
lock inside the control window (at tt, N = 20: band 12 at 0.419 VDD or band 11 at
0.531 VDD; at ff_cold, N = 16: band 9 at 0.403 VDD or band 8 at 0.475 VDD; lock 2.48 µs
after the release or the write; logic bench at commit 6295e2d).

### 4.1 Bandwidth after a temperature move

A part keeps its band and trim while the temperature moves after calibration. The model
bench measures every code at the search's level, the picked bands at the gain count's level and across the window,
the ring's gain at each lock point and the pump's currents at −40 °C and at 125 °C, at the
corner's process and supply. The logic then calibrates the model at one end, and the band
and pump tables move linearly to the other end over 1 ms of model time, with lock watched
every reference cycle. The bandwidth and margin after the move come from the loop's
open-loop response with the gain and pump current measured at the new lock point.

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table drift; do not edit by hand -->
The model bench gives these figures at each corner for N = 14, 16, 18 and 20, from CI's run of commit d70c3da.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| calibrated at −40 °C, f_c there (MHz) | 9.26, 9.21, 9.11, 9.06 | 9.30, 9.29, 9.22, 9.74 | 8.95, 8.93, 8.82, 8.79 |
| the same part at 125 °C (MHz) | 7.69, 7.53, 7.44, 7.48 | 7.56, 7.58, 7.48, 7.72 | 7.47, 7.37, 7.33, 7.17 |
| its phase margin at 125 °C (°) | 64.6, 64.6, 64.6, 64.6 | 65.1, 65.1, 65.2, 64.9 | 60.5, 60.4, 60.4, 60.2 |
| calibrated at 125 °C, f_c there (MHz) | 9.44, 9.36, 10.23, 9.73 | 10.22, 10.15, 9.78, 9.80 | 9.73, 10.05, 9.93, 9.98 |
| the same part at −40 °C (MHz) | 12.13, 12.09, 13.01, 12.69 | 13.06, 13.02, 12.74, 12.78 | 12.35, 12.96, 12.86, 12.89 |
| its phase margin at −40 °C (°) | 61.5, 61.5, 60.5, 60.9 | 57.4, 57.4, 57.9, 57.8 | 61.3, 61.0, 61.0, 61.0 |
| failed checks over the eight moves | 8904 | 0 | 0 |
<!-- end of generated table drift -->

The pump copies the ring's current, so f_c follows x·e·R/R_VI and keeps e's temperature
dependence. A part calibrated cold falls to 7.17–7.48 MHz at 125 °C, and one calibrated hot
rises to 12.96–13.06 MHz at −40 °C, because the hot lock points lie where the hot curves are
flatter (CI's run of commit d70c3da, the table above). The lock point itself moves by about
0.1 VDD over the range, down as the part warms, and at tt a band calibrated cold at N = 14
ends 3.5 mV under the control window (the failed checks in the table are the model's window
assertion, cycle by cycle). A search that kept a band three counts under the target held
every move inside the window but cost the transistor loop its hold at ss_hot, and was
withdrawn (the record of attempts on the lock held through a temperature move). These are
rows on the pending list (bandwidth_after_drift_min, bandwidth_after_drift_max and
lock_through_drift). Until the circuit that holds the bandwidth is built, a system that sees
such a drift should request a calibration (a write of N or an override) at a convenient
time, which drops lock while it runs.

## 5. Closed loop on transistors (loop)

The loop bench runs the loop at N = 16 in the two-run form at every corner, in the band
and at the trim that the logic picks. The logic's own RTL runs its cold start on the model,
whose parameters the bench measured at that corner. Run (i) settles the loop from a 0.4 ns
reference step with the PFD, pump, filter, preset, monitor, V-to-I and bias on transistors
and the ring and dividers behavioural, fitted at the corner. Run (ii) runs every block on
transistors from lock through a 40 ps step and judges the correction by its charge, and the
ring's gain by the change of fb's period against the change of vctrl (row loop_ring_gain,
within 10% of the model's K_VCO). Locked rests on run (i) for the settling from the 0.4 ns
step and on run (ii) for the hold on transistors: its last four comparisons must meet the
lock definition's bounds (10 ps peak to peak, mean within 100 ps, fb within 0.1%), over
four cycles and not sixteen, because run (ii) ends ten cycles after its step. The model is started from each run's state at its step
and compared with both, the pump's timing offset measured at the corner included, and the
worse gap is the agreement row's figure.

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table loop; do not edit by hand -->
The loop bench gives these figures at each corner, from CI's run of commit d70c3da.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and trim picked by the logic | 8, 4 | 8, 10 | 9, 2 |
| run (i): phase error at the start | 396.1 ps | 397.3 ps | 393.8 ps |
| run (i): settled within ±10 ps | 165 ns | 129 ns | 157 ns |
| run (i): last 16 cycles, mean and peak to peak | −6.4 ps, 6.0 ps | −20.8 ps, 6.8 ps | −1.0 ps, 4.4 ps |
| run (i): divided frequency error | −100 ppm | −114 ppm | −73 ppm |
| run (ii): fb count right | yes | yes | yes |
| run (ii): charge against I_CP times the error | 1.000 | 0.999 | 0.996 |
| run (ii): power, every block | 2.54 mW | 1.84 mW | 3.48 mW |
| run (ii): VCO, PFD and pump, divider, output buffer | 2.340, 0.025, 0.066, 0.114 mW | 1.674, 0.021, 0.050, 0.100 mW | 3.211, 0.033, 0.095, 0.142 mW |
| run (ii): ring gain over the model's K_VCO | 0.993 | 1.000 | 0.992 |
| run (ii): hold over its last 4 comparisons, peak to peak and mean | 7.75 ps, 4.86 ps | 5.93 ps, −8.23 ps | 5.51 ps, 2.08 ps |
| run (ii): hold, divided frequency error | 649 ppm | 496 ppm | 461 ppm |
| model against run (i), largest gap over the step | 3.24% | 0.66% | 2.50% |
| model against run (ii), largest gap over the step | 1.74% | 4.29% | 1.96% |
| locked | 1 | 1 | 1 |
<!-- end of generated table loop -->

The whole loop on transistors at tt (`make loop-full`, doc/loop-full.md, a run of commit
a0f62bf in the doubled-wire view) settled within ±10 ps in 192 ns after a 418.0 ps step,
ended with a mean of −1.41 ps and 0.92 ps peak to peak, and drew 2.229 mW. The model
started from its state at the step followed it within 1.19% of the step. The plot shows
that run. These transients are noiseless, so none of their figures is random jitter.

![lock transient at tt, every block on transistors](img/lock_tt.png)

## 6. VCO and divider (bench)

The vco bench measures every band at both window ends and the preset, the divider's
highest count and the control path at each corner and temperature end.

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table vco; do not edit by hand -->
The vco bench gives these figures at each corner and temperature end, from CI's run of commit d70c3da.

| figure | tt −40 °C | tt 125 °C | ss_hot −40 °C | ss_hot 125 °C | ff_cold −40 °C | ff_cold 125 °C |
|---|---|---|---|---|---|---|
| f_lo, slowest band at 0.30 VDD | 2.248 GHz | 2.616 GHz | 2.232 GHz | 2.574 GHz | 2.195 GHz | 2.558 GHz |
| f_hi, fastest band at 0.70 VDD | 7.126 GHz | 7.274 GHz | 6.586 GHz | 6.667 GHz | 7.454 GHz | 7.638 GHz |
| least overlap of adjacent bands | 26.43% | 16.15% | 25.16% | 14.99% | 26.44% | 16.19% |
| band step, least and greatest | 3.88–8.56% | 3.75–7.97% | 3.70–7.75% | 3.58–7.21% | 4.06–9.51% | 3.94–8.90% |
| divider's highest count | 18.34 GHz | 16.10 GHz | 14.14 GHz | 12.42 GHz | 23.78 GHz | 20.89 GHz |
| divider margin over f_hi | 157.4% | 121.4% | 114.7% | 86.3% | 219.1% | 173.4% |
| divider margin with vctrl at VDD | 135.0% | 107.6% | 98.3% | 75.9% | 189.7% | 155.4% |
| unused counter states that fail | 0 | 0 | 0 | 0 | 0 | 0 |
| mid-count ratio change counts right | yes | yes | yes | yes | yes | yes |
| ring start-up from the enable | 1.14 ns | 2.54 ns | 1.53 ns | 2.65 ns | 1.12 ns | 2.53 ns |
| control path lag at 12 MHz | 0.15° | 0.26° | 0.18° | 0.30° | 0.13° | 0.24° |
| VCO power | 2.47 mW | 2.34 mW | 1.76 mW | 1.67 mW | 3.47 mW | 3.29 mW |
<!-- end of generated table vco -->

The bias chain's scaling (section 12) left every band within 0.1% and shortened the control
path's lag, which is now mostly the ring's own delay. The plot shows the tuning curves of
every band at tt and 25 °C in the doubled-wire view (`make tuning-plot`, a run of the vco
bench at that temperature on the netlists of commit f16c9f5, 7.8 CPU-minutes). It gives
2.505–7.154 GHz over the window, adjacent bands overlapping by at least 15.4% and steps of
3.83–8.41%.

![tuning curves at tt](img/tuning_tt.png)

## 7. PFD, pump, preset and monitor (bench)

The pfdcp bench holds the PFD, pump, filter, preset, monitor and V-to-I at lock, fed by a
reference and an fb through 200 Ω sources with 20 ps edges, over 16 mismatch seeds. The
static phase error is the fb offset at which the pump's net charge per comparison is zero,
before trim (code 8). The spur comes from the control ripple at 250 MHz at the trim that the
logic picks at the corner (10 at ss_hot), at that trim's zero-charge offset, with the ring's
gain measured in the bench (sideband = K_VCO · A / 2 f_ref, 3.61 GHz/V at ss_hot). The pump
window is judged with the bias held at its mid-window copy, at trims 0, 8
and 31.

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table pfdcp; do not edit by hand -->
The pfdcp bench gives these figures at each corner, from CI's run of commit d70c3da.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump current departure across the window, bias held | 3.96% | 4.59% | 3.79% |
| vmon low trip, highest of 16 seeds | 23.1% VDD | 23.4% VDD | 23.1% VDD |
| vmon high trip, lowest of 16 seeds | 75.4% VDD | 74.9% VDD | 75.6% VDD |
| static phase error, worst of 16 seeds | — | 84.4 ps | — |
| reference spur, worst of 16 seeds | — | −51.5 dBc | — |
<!-- end of generated table pfdcp -->

The spur and static phase error are judged at ss_hot, where the specification states them,
so the bench runs its seeded lock decks there only. The doubled wire load on the PFD
lengthens the reset overlap and costs about 15 ps of static phase error (73.7 ps at single
loads in the run of section 9). The spur at the top trim code is not run.
Scaling the ripple with the pump current gives about −48 dBc (an estimate). At trim 31 the
pump still sinks at 0.2 VDD and still sources at 0.8 VDD, so acquisition can drive vctrl
past either vmon threshold. The pump bias settles well inside the sequencer's 128 ns bias
settle (section 4).

With the reference lost, the PFD ends its own DN pulse: once DN has stayed high to fb's
next rise (a slip), or to fb's fall with ref low at both of fb's edges, its drivers are held
off until the next reset, and the same holds for UP. A reference that stops low therefore
drains C1 for half an fb period and one that stops high for one, where DN had stayed on
until the logic dropped pump_en on the third fb edge. A live reference never triggers the
half-period stop, and a DN pulse in acquisition is cut only at a slip. The logic then drops
pump_en (section 2.3). The pump turns every leg off at its gate and takes each leg's source
to the far rail (UP legs to ground, DN legs to VDD), so the off legs are reverse-biased by
about vctrl and VDD − vctrl. With only the switches and the gates off, the UP legs leaked
about 44 nA into vctrl at ss and 125 °C, and vctrl rose 27.4 mV in 10 µs (pfdcp bench at
commit 13c664f). The next table gives the droop over the detection time and the holdover
drift at the logic's pick, from CI's run of commit d70c3da.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| logic's band and trim at N = 16 | 9, 4 | 8, 10 | 9, 2 | |
| droop of C1, reference stopped low | 4.8 mV | 5.1 mV | 6.7 mV | |
| droop of C1, reference stopped high | 8.5 mV | 9.0 mV | 12.2 mV | 30 mV (the larger) |
| drift of vctrl over 10 µs with the pump stopped | 1.8 mV | 1.6 mV | 2.6 mV | 5 mV |

Before the stops the droop was 19.9, 19.5 and 26.7 mV (CI's run of commit 8d2698e) and
37.6 mV at ss, 0.665 V, 125 °C with R and C ×0.8, where it is now 28.0 mV (pfdcp bench at
commit 95bf451). The stops lengthen the reset pulse by 4.9 ps at tt, 7.0 ps at ss_hot and
3.3 ps at ff_cold.

The pulls are rvt, because in lvt their own leakage added 11 nA into vctrl in lock at
ss_hot and moved the static phase error by 1.9 ps (pfdcp bench at commit 096d649).

## 8. Random jitter (estimate)

ngspice has no periodic noise analysis, so the random jitter is an estimate from simulated
sensitivities and device noise, made by the jitter budget (model/budget.py) in the model
bench at every corner. The ring's impulse sensitivity comes from 18 charge kicks of 100 aC
into ckp in one transient against an unkicked twin, and the noise currents into that node
from .noise at 16 bias points over a cycle. Each stage's own devices, its tail among them,
are counted there and nowhere else. The ring's bias chain (V-to-I and replica bias) is a
separate source. Its noise voltages on vbn and vbp are weighted by the ring's gains to those
lines and referred to vctrl through K_VCO, so the replica's own noise on vbp is included.
The gains are measured in the unkicked twin after the kicks, with 5 µA pushed into vbn and
then into vbp. Their weighted sum must reproduce K_VCO from vctrl within 5%. The pump's and
the filter resistor's noise come from .noise. The pump's replica loop rolls part of its
white noise off at 0.2–0.3 GHz at ss_hot, so its spectrum is fitted from 100 kHz to
100 MHz as 1/f plus white with a pole on part of the white, every point within 10%, and
the white level below the pole is used. Each source is shaped by the fitted loop
at N = 16 and integrated from 1 to 100 MHz. The flicker part rests on the BSIM-CMG default
noise coefficients, since the kit's cards set none. The divider's and the reference's noise
are left out (the architecture's budget gives them 0.5 ps).

The ring's gains to its bias lines are given in the next table, from the model bench at
commit 8c00a05 (one run at each corner), before the ring's tails were given headroom and the
V-to-I's noise was lowered. The generated table after it is of the present design.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring's gain to vbn | 16.6 GHz/V | 8.97 GHz/V | 21.8 GHz/V |
| ring's gain to vbp | −7.52 GHz/V | −5.90 GHz/V | −8.71 GHz/V |
| weighted sum from vctrl over K_VCO | 1.004 | 1.020 | 1.003 |
| bias chain noise at vctrl, 10 MHz | 30.9 nV/√Hz | 38.9 nV/√Hz | 26.4 nV/√Hz |
| random jitter (estimate) | 2.80 ps | 3.20 ps | 2.47 ps |

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table jitter; do not edit by hand -->
The jitter budget in the model bench gives the random jitter by source at each corner, from CI's run of commit d70c3da.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring, own devices | 1.63 ps | 2.25 ps | 1.24 ps |
| ring's bias chain | 2.13 ps | 1.96 ps | 1.80 ps |
| pump | 0.91 ps | 1.12 ps | 0.68 ps |
| filter resistor | 0.91 ps | 0.80 ps | 0.75 ps |
| total (rms sum) | **2.97 ps** | **3.29 ps** | **2.41 ps** |
| ring free running at 1 MHz | −84.3 dBc/Hz | −81.4 dBc/Hz | −86.7 dBc/Hz |
| bias chain noise at vctrl, 1 MHz | 25.6 nV/√Hz | 32.7 nV/√Hz | 21.6 nV/√Hz |
<!-- end of generated table jitter -->

With the loop run's power of 2.54 mW the figure of merit at tt is −226.5 dB (CI's run of
commit 8d2698e). The first
budget gave 6.02 ps at tt, set by the bias chain's noise (88 nV/√Hz), and the chain was then
scaled to eight times its current with its resistors at an eighth
(doc/attempts/random_jitter.md). The plot shows the output's phase noise by source at tt.

![phase noise by source at tt](img/phase_noise_tt.png)

### 8.1 Sensitivity to the flicker coefficients

The flicker part of every figure above rests on the models' default coefficients, not on a
measured process, so the budget states its sensitivity to their scale. On the replica bias's
diode at its lock point at tt (64 fins, L = 42 nm, 0.384 V) the defaults give S_vg·W·L·f of
3.7e-13 V²µm². The budget's noise runs were therefore repeated with NOIA, NOIB and NOIC of
every device model scaled together (an altermod before each .noise). This scales each
device's flicker power by exactly that factor and leaves its thermal noise alone, so the
squared jitter is a straight line in the scale. The kicks and the ring's gains are not
rerun, since the flicker does not change them.

The next table gives the random jitter at tt from `make flicker-sensitivity` at commit
8c00a05 (the model bench at tt with FLICKER_SCALES = 10,30). Every figure is an estimate
from device noise.

| flicker coefficients | run | random jitter at tt |
|---|---|---|
| models' defaults | budget | 2.80 ps |
| ×10 | budget/flicker_x10 | 2.94 ps |
| ×30 | budget/flicker_x30 | 3.22 ps |
| ×95.8 | budget/flicker_target | 4.00 ps |

The random jitter row of 4 ps is reached at about 96 times the default coefficients. The
scale of the last line is found from the first two lines, and its own run confirms it.

No published FinFET measurement of low-frequency noise with a figure that converts to
S_vg·W·L·f was found in the search made for the review (stored web pages, documentation and
code), so no line at a published scale is given. The case stays on the pending list (RB-9).

## 9. Doubled wire loads and crossings

Nothing analog is drawn on ASAP7, so the layout step is stood in for by doubling the wire
load on every local net of the ring stage and the PFD (2 × 0.15 fF), set by the
configuration's variable wires. CI judges that view, and `make wire-loads` runs the single
loads beside it and writes doc/wire-loads.md, from a run of the whole configuration at
`-D wires=1` of commit f16c9f5 beside CI's run of the same commit. Every row is met in both
views. The VCO and divider rows moved by at most 2.5% of their margin (vco_range_high,
6.509 to 6.472 GHz). The largest loss of margin is in static_phase_error, 73.7 ps at single
loads against 88.6 ps, which uses 56% of its single-load margin. The PFD's doubled load also
lengthens its reset pulse at tt from 91 to 112 ps. The bandwidth, margin, lock time, jitter
and power rows moved by less than 2.5% of their margins, apart from the bandwidth's spread,
which the band picked at each corner sets.

The single-load figures are of commit f16c9f5, before the ring's tails were given
headroom and the V-to-I's current raised, and have not been run again since.

Each block's shortest bench was also run once at the crossings that the ranges allow
(doc/crossings.md, `make crossings` at commit 895f140). At slow transistors, 0.665 V and
125 °C with every R and C ×0.8, the bands overlap by 5.80% and every vco and model row but
the drift rows is met (9.58–11.36 MHz, lock 2.633 µs), since the ring's tails have
headroom. Before that change the tails ran in triode there, and the overlap was 0.87%. The
reference-loss droop there is 28.0 mV against 30 mV, met with the PFD's stops (section 7;
pfdcp bench at commit 95bf451). At the fast crossings every vco and model row but the
drift rows is met. At slow transistors, 0.665 V and −40 °C with R and C ×1.2 the static
phase error misses, 105.8 ps for seed 12 against the specification's 100 ps (pfdcp bench
at commit a9e0f88), and stays on the pending list (crossings). The model bench's drift
rows at the crossings miss as they do at the corners. The pfdcp bench's seeded rows
(static phase error and spur) run at the slow corner alone, so they are not measured at
the fast crossings. The crossings record predates the PFD's stops and the crossings' own
parameter sets: it gives the pfdcp rows at slow transistors and −40 °C, and at fast
transistors, 0.665 V and 125 °C, as not measured, and the slow-passives droop as 37.6 mV.

## 10. Control logic

The logic bench closes the control logic around the model at the tt, ss_hot and ff_cold
parameter sets in Verilator (62 cases, 0 failures, two listed misses printed apart, among them a calibration that cannot
succeed, slow slips, a pinned control, a stopped fb, reference gaps, restarted calibrations
and rejected writes; CI's run of commit 8d2698e) and runs a
four-state reset test in Icarus (0 unknown outputs). Its figures are the logic rows of
section 3.

The logic is taken to a routed layout by the kit's stock OpenROAD flow (flow/, bench
flow), timed with the slow and fast Liberty corners one at a time, a 5% derate and the
parasitics extracted from the routed layout. In CI's run of commit 8d2698e the flow bench
gave a setup slack of 0.851 ns (slow corner), a hold slack of 0.019 ns (fast corner), no routing violations, a 5% derate
and a 4.0 ns reference period. The constraints and the crossing between
the fb and ref domains are described in doc/logic-flow.md.

![routed control logic, metal 1 to 6 (make flow-plot at commit 3849290)](img/layout_logic.png)

## 11. Sign-off run

CI's budget is 50 yardsticks, the yardstick being the vco bench's run at tt and −40 °C in
the same CI run (200 CPU-minutes where it takes 4). CI's run of commit 8d2698e took 36
minutes and 144.0 CPU-minutes on 8 cores (user and system time of `make test`, nothing else
running) with a yardstick of 4.1 CPU-minutes, so 35.1 yardsticks. The model bench's drift
check (section 4.1) added about 11.6 CPU-minutes over the three corners and as much again
in the fault lpf_half_r, which runs the same bench (22.5 CPU-minutes at three corners). The
flow's fault took 6.9, cp_dn_switch_one_fin's 2.5 and the two logic faults' 2.9. CI's run of commit 246e68b, on a slower machine, read 268.3
CPU-minutes with a yardstick of 10.2, so 26.3 yardsticks (doc/attempts/ci_cpu_budget.md).

<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table cpu; do not edit by hand -->
The bench runs of CI's run of commit d70c3da took the CPU time below (ngspice and every child process, as each bench printed it).

| bench | run | CPU-minutes |
|---|---|---|
| flow | tt | 9.5 |
| logic | tt | 1.7 |
| loop | ff_cold | 16.3 |
| loop | ss_hot | 16.0 |
| loop | tt | 17.5 |
| model | ff_cold | 7.0 |
| model | ss_hot | 7.7 |
| model | tt | 9.0 |
| pfdcp | ff_cold | 1.3 |
| pfdcp | ss_hot | 4.0 |
| pfdcp | tt | 1.2 |
| vco | ff_cold_temp_-40 | 4.3 |
| vco | ff_cold_temp_125 | 4.0 |
| vco | ss_hot_temp_-40 | 4.4 |
| vco | ss_hot_temp_125 | 5.0 |
| vco | tt_temp_-40 | 4.3 |
| vco | tt_temp_125 | 4.5 |
| fault cp_dn_switch_one_fin: pfdcp | ss_hot | 3.8 |
| fault flow_derate_cells_only: flow | tt | 7.1 |
| fault logic_lock_127: logic | tt | 1.8 |
| fault logic_ovr_write_recal: logic | tt | 1.8 |
| fault lpf_half_r: model | ff_cold | 6.7 |
| fault lpf_half_r: model | ss_hot | 7.0 |
| fault lpf_half_r: model | tt | 8.8 |
| every bench run above | | 154.7 |
<!-- end of generated table cpu -->

## 12. Changes from the original design

The original is the firm-IP charge-pump ring PLL of the thesis "Analog/Mixed-Signal IP
Design Flow for SoC Applications" (2003, chapter 6): 0.18 µm bulk CMOS at 1.8 V, locking to
a 250 MHz reference, a differential VCO whose control steered its loads directly, a tristate PFD with
NAND reset and a buffered reset path, a switch-in-source pump and a second-order passive
filter with a ripple capacitor. The table lists each change and its reason.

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
| added: reference-loss detector in the logic; with en low the pump's leg sources go to the far rail | a lost reference drained vctrl to 0 V; the detector stops the pump within three fb edges and the reverse-biased legs hold vctrl within 2.5 mV over 10 µs (section 7) |
| ring stage's input pair 32 → 40 fins, tails 1.5 → 4/3 of a bias diode of 72 fins | the tails ran in triode at high current, so at ss, 0.665 V, 125 °C with R and C ×0.8 the bands overlapped by 0.87% (design review, RB-12) |
| the V-to-I's pass devices and resistors at four times their current, the offset mirror degenerated by 49 mV | the tails' headroom lifts tt's gain, and with it the bias chain's noise at the output; the chain is 1.29 times quieter at tt for 0.35 mW |
| added: the PFD's slip and half-period stops (88 → 202 devices), which end UP or DN once it has stayed high to its own clock's next rise, or to its fall with the other input low at both edges | a lost reference drained C1 until the logic's detector acted, 37.6 mV at ss, 0.665 V, 125 °C with R and C ×0.8; with the stops 28.0 mV there (section 7) |

The original's results are given with its own definitions, which differ from this
specification's. Its lock time counts until vctrl stays within 5% of its final value, and
its jitter is the standard deviation of the output's period against the ideal reference
period in a transient. The table sets them beside liftring's.

| figure | original (0.18 µm, 250 MHz) | liftring (4 GHz) |
|---|---|---|
| lock time | 0.35 µs from the centre frequency | 2.481 µs at tt from reset release, band search and trim included (model, noiseless, CI's run of commit d70c3da) |
| static phase error | 25 ps | 84.4 ps at ss_hot, worst of 16 mismatch seeds (bench, CI's run of commit d70c3da) |
| jitter | 29 ps rms, period deviation | 2.97 ps rms at tt, 1–100 MHz, random (estimate) |
| power | 0.63 mW | 2.54 mW at tt (loop) |

## 13. Deviations from the architecture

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
