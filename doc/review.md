# liftring review table

Each finding of the design review of the plan ("liftring design review of the plan") and of
the second review of the plan (issue "Cases from a second review of the plan") with the test
or run that answers it, and its state now. "Open" means the answering test is not built yet;
each such part is also a row of signoff/pending, which CI prints.

## Design review of the plan

| finding | answered by | state now |
|---|---|---|
| DR-1 band coverage budgeted additively | vco bench (`benches/vco.py`): rows vco_range_low, vco_range_high, vco_band_overlap, vco_band_order at tt, ss_hot, ff_cold, each at −40 °C and 125 °C; switched MOS capacitors in `netlist/capbank.sp` | met at every corner and temperature end (README results: f_lo ≤ 2.74 GHz, f_hi ≥ 6.92 GHz, overlap ≥ 7.96%, step ≥ 3.73%); doubled-wire view open (pending: doubled_wires) |
| DR-2 divider sized for 2.5 GHz | vco bench: row divider_margin (d2s, TSPC and counter at M = 7 and 10, against f_hi at the same conditions) | met: the chain counts to 18.3 GHz or more (a lower bound) against f_hi ≤ 7.93 GHz, margin ≥ 165%; the flow's fb clock open (pending: flow) |
| DR-3 band search misses the target band; false cal_fail at end codes | vco bench row vco_band_order; preset at 0.4·VDD in `netlist/vpreset.sp`; model cold starts and the logic case of a failed calibration | vco part answered; model and logic open (pending: model, logic) |
| DR-4 pump window row against the pump's tracking | pump designed with a replica-held reference leg (`netlist/cp.sp`); row pump_window with ibias held | open (pending: pfdcp_bench) |
| DR-5 lock detector locks onto a slipping loop | lockdet of 128 cycles, logic-bench slip and pinned-control cases | open (pending: logic) |
| DR-6 sticky loss-of-lock with auto-recalibration | lockdet off during hold and after writes; logic-bench cases | open (pending: logic) |
| DR-7 counting across clock domains | vco bench: the counter's recovery from every unused state and a mid-count ratio change (`benches/divider.py`); Gray counter in the logic | divider part met: 0 of 47 unused states fail to recover, a mid-count 7↔10 change counts right, at every corner and temperature end (vco bench); logic open |
| DR-8 preset not settled; switch leakage | `netlist/vpreset.sp` held from reset release, source resistance ≤ R/10, leakage at ss_hot 125 °C measured in its development deck; model cold start; pfdcp at ss_hot with the preset present | block answered (figures in doc/datasheet.md); model and pfdcp open |
| DR-9 CI time | cost of the whole transistor loop measured at tt; two-run form in CI; whole run a make target (`make loop-full`) recorded in doc/loop-full.md | whole transistor loop at tt: 74.5 min for 411 ns (doc/loop-full.md), so CI runs the two-run form (29 min at tt on one thread); CI's measured time in the README |
| DR-10 thin phase margin at the edges | filter zero at f_c/6 and pole at 6 f_c in `netlist/lpf.sp`; rows phase_margin and loop_bandwidth over corners and N | filter answered; rows open (pending: model) |

## Second review of the plan (cases found by reading; nothing was simulated by the reviewer)

| case | answered by | state now |
|---|---|---|
| 1 the V-to-I and replica-bias pole is missing from the margin | vco bench prints vi_pole_mhz and vi_lag_deg (lag at 12 MHz), a project row holds it at ≤ 3° at every corner | the control path's pole is 1.56–2.58 GHz plus about 30 ps: 0.33–0.55° at 12 MHz, every corner and temperature end (vco bench, row vco_control_lag); its entry into the model and behavioural VCO open (pending: vco_pole_in_model) |
| 2 sequencer acts on a normal acquisition pulse of vctrl | rule written for the sequencer: vmon synchronised to ref, acted on only after 32 consecutive cycles at a window end; cold starts over several starting phases | open (pending: seq_persistence) |
| 3 window monitor trips at the window ends under offset | `netlist/vmon.sp` thresholds moved to 0.2·VDD and 0.8·VDD, outside the control window by more than three sigma of the comparators' offset; the pump still pumps there | thresholds at 0.199–0.204 and 0.794–0.796·VDD over corners; a development deck over 16 seeds gave σ 13–15 mV, worst seeds 0.227 and 0.765·VDD, still outside the window; the pump keeps ≥ 0.76 of its current there. The signed mismatch run is open (pending: vmon_offset) |
| 4 bias and ring start-up never simulated | vco bench start-up run from en rising at every corner and temperature end, project row startup_ns; vco_vi's en is driven by the top's rst_n | start-up 1.3–4.3 ns at every corner and temperature end (vco bench, row vco_startup ≤ 64 ns; noiseless, from a numerical seed). The loop bench found the pump's bias needs 20–25 ns after the enable to balance (doc/failures.md), inside the 128 ns settle. The model's and sequencer's use open (pending: startup_in_model) |
| 5 VCO outruns the divider above the window | vco bench: frequency of code 15 with vctrl at VDD and the divider's highest count, project row divider_at_rail ≥ 0 | met: code 15 at VDD is 7.17–8.48 GHz (a current limit in the V-to-I), the divider counts to ≥ 18.3 GHz: margin ≥ 156% |

## The lead's read of the first loop's change

Read once more before the stop: every leaf netlist and both levels (netlist/*.sp),
benches/measure.py (the decks, the lock test, run (ii)'s count, sign and power),
benches/behav/*.sp, the fmax search of benches/divider.py, the band figures of
benches/vco.py, and the lock transient doc/img/lock_tt.png. Not mended in this change
(each would need a new CI run); open for the next session:

| finding | where | state |
|---|---|---|
| run (ii)'s sign check takes C1 and C2 as 13 pF and 0.37 pF (×cscale) written again in the bench, not read from netlist/lpf.sp: a refitted filter must change both | benches/measure.py, run_tr | open |
| the divider's highest count is a 4-step log-bisection between 5 and 40 GHz: it assumes the chain fails monotonically with frequency, and its top (about 33 GHz) caps the figure; every figure so far is far above the row | benches/divider.py, fmax | open; a lower bound, said so in the datasheet |
| benches/behav/pfdcp_dig.sp (XSPICE PFD, ideal pump) was a step of closing the loop and is used by no bench | benches/behav | open: remove or keep as the model's reference |
| the architecture document still gives vmon at 0.3 and 0.7·VDD; the design follows the second review's case 3 (0.2 and 0.8·VDD) | the architecture document (not the project's to edit) | listed in signoff/pending (arch_vmon_thresholds) |
| the lock transient: the error first grows from 408 to 430 ps (the pump's bias settling after the V-to-I's enable), then falls with one undershoot of about −50 ps and settles in 221 ns, as the linear loop with the design's R, C1, C2, 40 µA and 3.5 GHz/V predicts (about 200–250 ns to ±10 ps); vctrl stays within 0.33–0.38 V, inside the window, no cycle slip (16 ring cycles in each of 100 fb periods) | doc/img/lock_tt.png, doc/loop-full.md | read; no fault |
