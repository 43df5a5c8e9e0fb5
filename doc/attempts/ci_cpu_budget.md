# CI's CPU budget

The whole `signoff run`, with every bench and fault, must stay within the architecture's 200
CPU-minutes on a quiet machine of the speed it states, and within 120 minutes on a machine
that may have only 2 cores. Machines here differ by about 2.5 times in speed, so the budget
is read against a yardstick from the same run: the vco bench at tt and −40 °C. The whole
run may take at most 50 yardsticks, which is 200 CPU-minutes where the yardstick takes 4.
CI prints both figures and their ratio, and fails when the yardstick's CPU line is missing
or cannot be read. Section 9 gives the runs read this way.

Attempts 1 to 7 below were judged against the absolute 200 CPU-minutes, and their figures
are kept as they were read.

## 1. Attempts

The table lists each attempt with its figure and the run that gave it.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | vco bench: band segments sized from the group before, the divider's limit searched from a start point, the counters on KLU, one run a counter state kept; loop bench: ngspice runs one at a time; model bench at most two at a time | 159.1 CPU-minutes (vco 37.4 over six runs, loop about 83 over three corners, model 13.6 plus builds, faults and logic the rest); 174.4 in a second run of the same benches | CI of commits fa71e49 and e3a824d |
| 2 | loop bench: step (a) taken from the model bench's block measurements at N = 16 only, plus one ring run; model bench: pump, preset and monitor in DC decks of their own; Verilator at -Og in one file; tried and dropped: KLU on the loop and ring decks, four counter states a run | about 8.5 CPU-minutes saved, so about 151 to 166 for the same benches; estimated from the bench runs of section 2, the whole CI was not run | section 2 |
| 3 | the layout step's additions measured: the pfdcp bench (about 5 CPU-minutes over three corners) and its fault, the jitter budget in the model bench (about 1.5 a corner, again in the fault lpf_half_r) and in the loop bench at tt | 164.6 CPU-minutes, with the single-load run of the whole configuration beside CI on the same 8 cores; 179.4 for the run before, likewise | CI of commits f16c9f5 and e98f8df |
| 4 | loop bench: run (i) stops by count once the lock test has held at eight checks in a row (248, 312 and 224 ns at tt, ss_hot and ff_cold, against 320); vco bench: the divider's limit searched at M = 10 first and the counter's recovery decks started by source stepping; model bench: larger steps in lock_n16 and a Verilator build at -O0 tried and dropped (section 6); then the logic's flow and its fault added | 191.3 CPU-minutes with nothing else running (loop 71.9 over three corners against 74.2, vco 40.2 over six runs against 42.8, model 19.4, pfdcp 5.4, logic 0.8, flow 12.9; faults 39.1, of which the flow's 14.2 and lpf_half_r's 19.7); without the flow and its fault, 164.3 | CI of commit e76f45e |
| 5 | the review of the complete build's repairs: the logic's own pick of band and trim in the loop and pfdcp benches (one Verilator build each), the model against run (ii), the droop and holdover decks, the spur at the logic's trim (32 more lock runs at ss_hot), a second logic fault and 48 logic cases; paid for in part by one ratio-change run in the vco bench (about 16 s a run less) and 18 kicks in the budget (2% fewer time points) | 315.2 CPU-minutes, not quiet: a whole-loop run ran niced beside it, and benches left unchanged read about 1.7 times their last quiet figures (vco 11.0-12.5 a run, model 10 a corner, flow 21.2), so the quiet figure is not known and must be measured again | CI of commit 21c4ae4 |
| 6 | CI measured again with no other CI or whole-loop run beside it; the logic's flow at 30% utilization and 0.45 placement density tried and dropped (section 7) | 300.4 CPU-minutes in 66 minutes (loop 102.6 over three corners, vco 61.8 over six runs, model 28.7, flow 25.8, pfdcp 15.4, logic 1.9; faults 60.5, of which the flow's 22.1, lpf_half_r's 25.1 and cp_dn_switch_one_fin's 9.7); the vco bench of commit e76f45e, rerun on the same machine in the same hour, took 10.1 a run against 6.7 in that commit's CI | CI of commit 215bf02 |
| 7 | pfdcp bench: chgtol 1e-16 with 100 to 200 ps step limits and source stepping in the lock decks; model bench: lock_n16 stopped once fb has risen twice, Verilator loops rolled; vco bench: band levels settled 0.25 ns, the recovery decks without the direct Newton attempt, a failed divider probe stopped at 2.2 fb periods; the logic's flow on one thread with cells padded by a site and the router reusing the global route's pin access (section 8) | 268.3 CPU-minutes in 62 minutes with nothing else running (loop 93.9 over three corners, vco 63.2 over six runs, model 28.5, flow 15.3, pfdcp 10.1, logic 1.9; faults 52.7, of which the flow's 17.6, lpf_half_r's 24.6 and cp_dn_switch_one_fin's 6.3) | CI of commit 246e68b |

## 2. Attempt 2, bench by bench

Every figure below is from one `signoff sim` run of the bench at the corner, before
(commit 357b87f) and after (branch cost), with the CPU seconds that each ngspice run
printed. Other simulations ran beside them (a load of about 8 on 8 cores), and the same
deck's CPU time moved by up to a third between runs (ring_pre0 at tt took 59.8, 55.3 and
74.0 s in three runs), so only differences of tens of seconds are read. The whole CI was
not run.

The loop bench's ngspice runs are listed in the next table (CPU seconds).

| run | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| step (a): six ring runs (before), one ring run at the loop's loads (after) | 37.2 | 10.8 | 55.6 | 13.7 |
| dc (after: dc, dc_preset and dc_vmon) | 32.3 | 14.7 | 14.2 | 9.0 |
| ring_cal00 and ring_cal15 | 43.5 | 36.9 | 21.6 | 38.8 |
| ring_pre0 | 59.8 | 74.0 | 47.4 | 66.4 |
| ring_sweep0 | 37.1 | 19.2 | 44.7 | 22.8 |
| pfd and bias | 13.5 | 12.6 | 13.3 | 15.1 |
| lock_n16 | 69.3 | 72.0 | 124.3 | 84.1 |
| lock_other | 22.2 | none | 23.5 | none |
| loop_tr, run (ii) | 674.1 | 721.6 | 701.6 | 732.0 |
| loop_ibias | 2.5 | 2.6 | 2.0 | 1.8 |
| loop_settle, run (i) | 411.4 | 372.2 | 455.7 | 370.8 |
| every ngspice run | 1402.9 | 1336.6 | 1503.9 | 1354.5 |
| the whole `signoff sim` | not timed | 1357.2 | not timed | 1376.8 |

The model bench (tt) and the logic bench are listed in the next table (CPU seconds, the
whole `signoff sim`, every process).

| bench | before | after |
|---|---|---|
| model, tt (ngspice 249.7 before, 222.8 after) | 293.3 | 243.7 |
| logic | 72.2 | 56.1 |
| Verilator build of the model with the logic (model bench) | 38.0 | 20.9 |
| Verilator build of the model alone (loop bench) | 37.5 | 19.6 |
| the model's four cold starts with the logic, built as above | 1.7 | 3.2 |

The two Verilator builds were timed apart from the benches, on the same sources. The vco
bench is unchanged (section 4).

The loop bench's figures at tt and ss_hot moved as follows. Step (a)'s band search now
reads the model bench's table, whose levels are counted over two periods with the model
bench's ring loads, so the four trial frequencies moved by up to 0.7% (code 9 at ss_hot,
4.0873 to 4.0595 GHz) and the band stayed 8 at both corners. The control that run (ii)
starts from comes from the lock step's two levels (six periods each), with the table's
bend, scaled by one ring run with the loop's loads. It left run (ii)'s free-running
frequency at 3.99986 GHz (3.99983 before) at tt and 4.00014 GHz (4.00050) at ss_hot. The
table lists the rows' figures and the largest other movements.

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| power_mw | 1.7729 | 1.7729 | 1.2927 | 1.2926 |
| agree_pct | 3.44 | 3.33 | 2.27 | 2.03 |
| charge_ratio | 0.9956 | 0.9955 | 0.9936 | 0.9921 |
| correction_8_ps | −57.53 | −57.29 | −58.93 | −61.66 |
| pe_step_ps | 56.12 | 56.01 | 63.10 | 64.70 |
| kvco_ghz_per_v | 3.7886 | 3.7952 | 2.5292 | 2.5011 |
| v_lock_v | 0.30717 | 0.30720 | 0.30718 | 0.30707 |
| pe_mean_ps | −3.872 | −3.875 | −21.834 | −21.920 |
| settle_ns | 177.21 | 177.21 | 217.21 | 217.21 |

The model bench at tt printed the same figures, except bw_n20_mhz (10.1058 to 10.1057):
the pump's currents from its own DC deck differ from the shared deck's in the sixth
digit. The logic bench printed the same cases and verdicts.

## 3. Estimate for the whole run

The savings are taken from the decks that changed, since an unchanged deck's time moves
by more than they do. A loop bench run saves about 1.7 CPU-minutes: step (a) 26 to 42 s,
lock_other 22 s, the sweep of the bands that N = 16 does not pick about 20 s, the DC decks
5 to 18 s and the Verilator build 18 s. A model bench run saves about 0.5 (the DC decks 5
to 20 s, the build 17 s, less 1.5 s of slower model runs), and a logic bench run 0.27.
Over CI's three loop bench runs, six model bench runs (three corners and the fault
lpf_half_r) and two logic bench runs that is about 8.5 CPU-minutes, so the same benches
would take about 151 to 166 against CI's 159.1 and 174.4. The aim of about 110 is not met.

With this round's additions the estimate is 151 to 166, plus about 18 for the pfdcp bench
and its fault (3 a corner, twice), plus six times the jitter budget's own time in each
model bench run, plus 20 for the logic's flow and its fault next round: 189 to 204 before
the jitter budget, at or over the architecture's 200.

## 4. What did not help

KLU was tried on the decks that cost most. Side by side on the same deck, at the same
time points, it took 84 s against 77 s on run (i)'s first 60 ns and 45.5 s against 42.1 s
on a ring table run at ss_hot. The operating point of run (ii), the whole loop on
transistors, failed under it at ss_hot ("Transient op failed, timestep too small"). It stays on the counter-alone decks, where it was measured before.

Four unused counter states a run, each on a counter of its own with its own drivers, took
12.0 to 17.7 s a run at tt and −40 °C (14.5 s on average), and four runs of one state
took 14.4 s on average (2.7 to 4.7 s each). The states stay one a run.

The loop bench's runs were checked for length beyond what a figure needs. Run (ii) is set
by its power window (the last 16 reference cycles must start after the pump's enable,
which falls up to 20 ns into the run), so it has no cycle to spare. Run (i) settles in
145–217 ns at the three corners and in 221 ns with the filter's resistor halved. With the
lock test's 16 cycles that is 285 ns of its 320, and the 35 ns margin is kept.

## 5. Where the next saving lies

The loop bench's two transistor runs are about 18 CPU-minutes a corner and were not cut.
Run (i) is held to a 5 ps step for 320 ns because a 10 ps step stopped it on "timestep
too small" at the PFD's fb edge. The behavioural divider's edge is a tanh of the phase
with no breakpoint, and edges that fall on breakpoints might let the step grow between
edges, where nothing moves. This was not tried.

The loop bench's block measurements (about 4 CPU-minutes a corner) repeat the model
bench's at the same corner, and the fault lpf_half_r reruns the whole model bench at every
corner (about 13). Either could be saved only by a change of the rules that benches share
no results and that a fault reruns its bench at every corner, or by a filter fault aimed
at a shorter bench.

The vco bench is about 6 a run, six runs. Its ring runs are set by the number of time
points, and its 47 counter states run one a run, since four a run cost as much.

## 6. Attempt 4 and the reach of the aim

The settling run's stop by count saved about 4 CPU-minutes over the three corners, and the
vco bench's two changes about 2.6 over six runs, from CI's run of commit e76f45e against
CI's run of commit f16c9f5. Two cuts to the model bench were measured and dropped: lock_n16
at 50 steps a cycle in place of 100 took 40.3 s against 64.9 s but moved the fitted control
pole from 9.48 to 5.65 GHz and the divider's delay by 1.3 ps, and a Verilator build at -O0
saved 2.6 s a build but slowed each model run from 0.5 to about 4.3 s. Two cuts to the loop
bench were measured and dropped: run (ii) at a 4 ps step ran the ring 620 ppm slow
(correction_8 from −63.1 to −83.4 ps), and run (i) at 7.5 ps moved edges by up to 1.3 ps.

The aim of 150 is out of reach with what the rows and faults ask. The loop bench is 72
CPU-minutes, because lock_transistors_every_corner runs it at three corners and run (ii)'s
16 reference cycles of the whole loop on transistors need a 2.5 ps step. The vco bench is 40,
six runs of rows judged at both temperature ends of every corner. The logic's flow runs
twice (the bench and its fault, 27 together), and lpf_half_r reruns the model bench at the
three corners that judge loop_bandwidth_min (20). These four alone are 159. The run stays
within the architecture's 200 CPU-minutes, so on two cores it ends in about 96 minutes.

CI's run of commit 2853bf5, whose benches are those of e76f45e, took 197.1 CPU-minutes and 43
minutes with nothing else running, so the same run moves by about 3% between runs and the
margin to the architecture's 200 is small.

## 7. Attempt 6: the machine and the flow

CI's run of commit 215bf02 ran with nothing else of CI's size beside it, but not alone: a
vco bench run of commit e76f45e (one corner, two runs at a time) ran for its first 35
minutes and a trial of the logic's flow (two threads) for 10 minutes. The load stayed
between 4 and 15 on 8 cores, most of it CI's own. It took 300.4 CPU-minutes.

The same machine has become slower. The vco bench of commit e76f45e, unchanged since, took
10.1 CPU-minutes at tt and 125 °C in that hour, against 6.7 a run in CI's run of that commit
(40.2 over six runs), 1.5 times as much. The vco bench of commit 215bf02, which differs
from e76f45e's only in its ratio-change run, read 61.8 over six runs in CI, 1.54 times as
much. Divided by 1.5, the whole run would be about 200 CPU-minutes on the machine as it was
then (an estimate). The budget is stated for a run with nothing else beside it, not for a
given machine, so the row stays unmet at 300.4. CI's run of commit d08eb46 (the pump's
holdover pulls and documents added), with nothing at all beside it, took 307.0 CPU-minutes
in 67 minutes (loop 100.1, vco 65.2, model 30.8, flow 23.7, pfdcp 14.5, logic 1.7, faults
67.7). CI's run of commit 9e7588c, whose benches are the same, took 286.8 in 64 minutes, so
the same run moves by about 7% between runs on this machine.

The logic's flow is the largest single step outside the loop bench: its detailed router
took 1042 CPU-seconds of the flow's 1549 on a 35 µm die: 147 s of pin access, then
iterations of 372, 367, 110 and 19 s (515, 42, 15 and 0 violations). A trial at 30% core
utilization and 0.45 placement density (a 39 µm die) took 4:56 CPU-minutes for the first
iteration with 501 violations, so it was stopped and dropped.

## 8. Attempt 7: step control, early stops and the flow's router

Five benches were worked on side by side, each against its own deck times measured close
in time on the same machine, which carried a load of 4 to 10 on 8 cores from the other
benches' trials. The figures below are ngspice's per-run CPU lines unless said otherwise.

The pfdcp bench had the largest relative saving. ngspice's default charge tolerance
(chgtol, 1e-14 C) lies far above the charge on a node of a few fins, so the truncation-error
test never limited the step and the 20 ps limit alone set the accuracy (doc/failures.md,
section 9 item 9). With chgtol at 1e-16 the step shrinks at the PFD's edges and grows
between them, so the lock and droop decks run at a 200 ps limit and the start and ripple
decks at 100 ps. The lock decks go straight to source stepping for their operating point,
since gmin stepping failed in every one, and end 20 ps after their last window. The bench
at ss_hot took 297.4 s against 520.7 s for the code before, run beside it (load about 6),
71 s against 77 s at tt and 68 s against 119 s at ff_cold. The static phase error moved
from 88.98 to 83.90 ps and the start error at tt from 23.04 to 19.72 ps, both closer to
runs of the same decks at a 2 to 5 ps step with chgtol at 1e-17 (83.3 to 84.1 ps and
19.73 ps).

The model bench's lock_n16 deck stops once fb has risen twice after the ring has settled
(9.45, 10.00 and 9.18 ns at tt, ss_hot and ff_cold, against 14.4, 16.1 and 13.9 ns), with
the divider's delay read from edges on both sides of the step (t_div moved by +0.015, +0.09
and −0.011 ps). The model's Verilator builds leave loops rolled (--unroll-count 4, as the
logic bench already did), which gives 55 k lines of C++ in place of 143 k and the same run
logs. At tt, beside the code before it, the bench took 8.0 CPU-minutes against 8.7
(lock_n16 68 s against 98 s, the builds and model runs 24 s against 49 s). The loop bench
calls the same functions for its step (a).

The vco bench's band levels settle 0.25 ns after each change of control or band (five time
constants of the slowest control-path pole), its first group's start guesses are set per
code and level, and later groups start at code 0's measured start-up plus 1.5 ns. The
counter's recovery decks skip the direct Newton attempt, which failed in all 282 recovery
runs of CI's run of 9e7588c, and clock their first edge 0.35 periods after the release. A
divider limit probe whose count is already wrong 2.2 fb periods after its release stops
there, and the script confirms the failure from the written waveform, or runs the deck
again whole. The bench's time points fell by 12.3% at tt and −40 °C and by 9.4% at 125 °C,
with every figure within 0.01% of a frequency.

The logic's flow runs on one thread, pads cells by one site at detailed placement, lets the
detailed router reuse the global route step's pin access, and writes no metrics reports.
A run took 16.75 CPU-minutes against 26.56 in the same morning. Its floor is the router's
two full passes, about 10 to 12 CPU-minutes, because the first always leaves 500 to 650
markers over every tile that holds cells (doc/logic-flow.md, section 3).

The table lists what was measured and dropped in this attempt.

| bench | trial | result |
|---|---|---|
| loop | run (ii) at 4 ps, with the ring run that sets its start control at 4 ps too | 892 s against 1286 s, but the ring ran 702 ppm off the model's table and agree_pct rose from 1.65 to 3.08% at tt |
| loop | the pump's enable and the reference one period sooner | 1133 s; 78 ps at the step in place of 60, correction_8 −79.0 in place of −62.2 ps |
| loop | K_PUMP = 4 as well | 1032 s; charge ratio 0.907, the pump not settled |
| loop | run (i) at 10 ps | 41% less over its first 40 ns, edges up to 1.8 ps and vctrl up to 81 µV off |
| loop | run (i) at 20 ps under trap, gear, itl4 = 100 and xmu = 0.4 | stopped on "timestep too small" |
| loop | run (i) with chgtol 1e-16 at a 7.5 or 10 ps limit | 26% and 39% fewer iterations, but fb's edges up to 0.47 and 0.77 ps and vctrl 18.7 and 36.4 µV from a 2 ps run at chgtol 1e-17, against 0.26 ps and 14.5 µV at today's 5 ps; the behavioural divider's edge carries no charge for the step control to see (doc/failures.md, section 7 item 8) |
| model | Verilator -O0 with rolled loops, its runtime library at -O0, -fno-inline | runs 3 to 9 s each in place of 1.3 s, or no gain |
| model | operating point without gmin stepping in the pump's DC deck | 4.7 s against 16 s, currents moved by up to 2.4e-4 |
| vco | truncation-error step control in the recovery decks (chgtol 1e-17 and 1e-18) | 7.0 and 11.6 s a deck against 5.1 s |
| vco | several recovery states in one ngspice process | no gain, since reset reloads the models |
| vco | a vistep lead-in 0.5 ns shorter | the control pole's fit moved from 7977 to 112673 MHz, reverted |
| pfdcp | chgtol 3e-16 | 2 ps of charge error in the lock decks |
| flow | routing layers capped at M5, no adder cells, placement padding 1 + 1 or 2 | the router's first pass as slow or slower |

CI's run of commit 246e68b, with these changes and nothing else running, took 268.3
CPU-minutes in 62 minutes, against 286.8 and 307.0 for CI's runs of commits 9e7588c and
d08eb46. The flow (23.6 to 15.3, and 23.8 to 17.6 in its fault) and the pfdcp bench (15.1 to
10.1, and 8.7 to 6.3 in its fault) gave most of it. The vco and model benches read 63.2 and
28.5 against 61.4 and 29.1 in CI's run of 9e7588c, so their measured savings of about 10%
are within the run-to-run spread of this machine. The loop bench (93.9) is now over a third
of the whole, and its two runs, 75.4 CPU-minutes over three corners (run (ii) 51.4, run (i)
24.0), are held to their steps by accuracy. The row stays unmet.

## 9. The budget in yardsticks

The yardstick is the `in all` figure of the CPU line that the vco bench prints at tt and
−40 °C, in the same CI run. The table below gives the quiet CI runs for which it was read.
Attempts 1 to 6 predate the yardstick, and their vco folders were not kept.

| run | machine | whole run (CPU-minutes) | yardstick (CPU-minutes) | ratio (budget 50) |
|---|---|---|---|---|
| CI of commit 246e68b, 62 minutes | the machine the build was made on | 268.3 | 10.2 | 26.3 |
| CI of commit ff5839c, 26 minutes | another machine, at the review of the repairs | 109.5 | 3.5 | 31.3 |
| CI of commit 87ecbae, 32 minutes | the machine of this build, after the review's repairs (RR-1 to RR-4) | 139.1 | 4.5 | 30.9 |
| CI of commit 5f6d18e, 30 minutes | the same machine, the logic bench's hold task merged | 131.8 | 4.4 | 30.0 |
| CI of commit 2a35934, 28 minutes | the same machine | 123.9 | 4.2 | 29.5 |
| CI of commit 8d2698e, 36 minutes | the same machine, the model bench's drift check and the ring's tails | 144.0 | 4.1 | 35.1 |

The same commit's benches read 2.5 to 3 times their CPU on the slower machine, and the
ratio moved by less than a fifth between the two. The run of 87ecbae adds the lock detector's
held-slip cases and the band-restart cases to the logic bench (1.5 CPU-minutes in all). The review of the repairs gives 25.5 for
the run of 246e68b, from a yardstick of 10.5; the command log of that run gives 10.2. Both
runs are within 50 yardsticks, so the row leaves the pending list. The architecture's 200
CPU-minutes on a machine of the stated speed still stands, and no bench is lengthened
because the ratio has room.

## 10. The drift check

The model bench's drift check (datasheet, section 4.1) measures every code at the search's
two levels, the picked bands at three more levels, the pump's table and the ring's gain at
each lock point at the temperature ends, then runs eight 1 ms drifts of the model at a
coarse step (250 ps, fine near each count's end). In CI's run of commit 8d2698e the model
bench took 9.2, 7.7 and 6.9 CPU-minutes at tt, ss_hot and ff_cold, against 4.2, 4.2 and 3.8
in CI's run of commit 87ecbae, and the fault lpf_half_r, which runs the same bench, 22.5
against 11.9. tt costs most because its own temperature is neither end, so both ends are
measured. The whole run grew from 123.9 to 144.0 CPU-minutes (29.5 to 35.1 yardsticks).
The aim of about one CPU-minute a corner is not met, and no saving has yet been found that
pays for it. Measured but not adopted: the coarser ring sweep of the first version (levels at
0.20 and 0.55 VDD only) saved about 10 s a temperature end but read a lock point 8 mV high
at tt, which hid a window failure. Measuring only the preset level of the codes that are
not swept would save about 27 s for each end measured, with a model that flags a band read
away from its one level.

That change is now built, with a second one (commit 3ad5a86). A code outside the sweep is
measured at 0.40 VDD only at each end that the main measurement does not cover, and the
model stops when a band of one level is used with the loop closed or in the gain count. The
bench then sweeps that band at both ends and runs the case again, and a second stop fails
the bench. Each ring run at a temperature end also climbs the control range once, because a
level at 0.20 VDD reached by a fall of the control settled with a tail of 1 to 2 ns at ss
and −40 °C and had to be run again.

The cost was first measured at tt in a model bench run of commit 6e0d572 (9.6 CPU-minutes
in all, other benches beside it). Its drift check's ngspice runs took 279 s: every code at
0.40 and 0.70 VDD at both ends 97 s and one level run again 7 s, the picked bands at 0.55,
0.30 and 0.20 VDD 98 s (18 s of it for a band picked against the prediction), the gain
steps at the 16 lock points 66 s and the pump's tables 11 s. The twelve model runs of 1 ms
took about 50 s. No level is measured twice, in the drift check or beside it. The table
gives the drift check's ngspice CPU seconds and time points before (commit 6e0d572) and
after (commit 6f82b5f, the same code as 3ad5a86), with the bench's CPU-minutes in all.
The same decks read up to 23% apart between runs on the shared machine, so the time points
are the firmer figure.

| corner | CPU before (s) | CPU after (s) | time points before | time points after | bench before (min) | bench after (min) |
|---|---|---|---|---|---|---|
| tt | 278.9 | 269.8 | 100368 | 89495 | 9.6 | 9.5 |
| ss_hot | 246.4 | 183.4 and 225.9 | not counted | 65305 | 8.9 | 8.0 and 8.7 |
| ff_cold | 176.7 | 161.6 and 184.0 | 61583 | 57878 | 7.6 | 7.5 and 8.2 |

The saving is about 1 to 1.5 CPU-minutes over the three corners, and twice that with the
fault lpf_half_r, so the aim of about one CPU-minute a corner is still not met. What
remains is what the rows need: the gain steps at every lock point and the picked bands at
both ends. Measured and dropped: merging small ring runs saved nothing measurable, and
Verilator at -O1 and -O2 runs a drift 1.5 and 2 times faster but builds 11 and 29 s longer.
The fault lpf_half_r cannot be aimed at one corner through its own entry; a project row at
tt alone, made its target, would save about 15 CPU-minutes but would duplicate a locked row
and no longer show that row catching the fault at ss_hot and ff_cold, so it was not made.

The PFD's slip and half-period stops (88 → 202 devices) make every transistor deck that
holds the PFD longer. The loop bench at tt took 23.0 CPU-minutes on the merged design beside
other benches (commit 59a2822), against 15.7 in CI's run of commit a04bd9a.

CI's run of commit d70c3da, with the drift check's savings and the PFD's stops, took 39
minutes and 157.1 CPU-minutes with nothing else running, with a yardstick of 4.3, so 36.5
yardsticks (against 144.0 and 35.1 for commit 8d2698e). The loop bench took 17.5, 16.0
and 16.3 CPU-minutes at tt, ss_hot and ff_cold (15.7, 14.8 and 14.9 before), the model
bench 9.0, 7.7 and 7.0, and the fault lpf_half_r 22.5 (three model runs).
