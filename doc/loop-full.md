# The whole transistor loop (make loop-full): recorded runs

The closed loop with every block on transistors (`netlist/liftring.sp`: about 735 devices,
of which the counter 250 and the pump 145), N = 16, from the preset band and a preset
control voltage near lock with the reference 0.4 ns ahead of its locked phase, run until
the phase error has settled. It is too long for CI (design review DR-9), which runs the
two-run form of the same bench (`benches/measure.py loop`; see the README).

## Cost (DR-9)

| probe | step | time | cost |
|---|---|---|---|
| 16 ns of the whole deck, tt, one thread | 2.5 ps max | 186 s | 11.6 s a simulated ns |
| 16 ns of the whole deck, tt, one thread | 2 ps max | 217 s | 13.6 s a simulated ns |
| the whole run below, 411 ns | 2.5 ps max | 74.5 min | 10.9 s a simulated ns |

Over 30 minutes a corner, so CI uses the two-run form. The two-run form measured 29 min at tt
on one thread (signoff sim loop --corner tt, 17:40–18:09 on 2026-12-20).

## Runs

| corner | run | result |
|---|---|---|
| tt | whole loop, 411 ns, started 16:28 on 2026-12-20 in a scratch folder with the tt header (models TT, 0.70 V, 25 °C, R and C ×1.0, cwire 0.15 fF), the cells of that time, reset released at 0.2 ns | **locked**: start error 407.7 ps; settled (within ±10 ps of the final mean) at 221 ns; last 16 reference cycles: mean −0.85 ps, 1.05 ps peak to peak, divided frequency −17 ppm; 16 ring cycles in each of the 100 fb periods; power 1.821 mW (VCO 1.626, output buffer 0.110, divider 0.062, PFD, pump, preset and monitor 0.024). Plot: doc/img/lock_tt.png |
| ss_hot | not run to the end | the whole deck's starting DC solution does not converge with the ring kicked and out of reset (gmin and source stepping and the transient operating point all fail); open, in signoff/pending |
| ff_cold | not run | open, in signoff/pending |

The first 20 ns of the tt run show the error growing from 408 to 430 ps before it turns: the
pump's bias (itail_cp from the V-to-I into the pump's diode) takes about 20–25 ns after the
V-to-I's enable to balance, and until then the pump is DN-heavy by some fC a comparison
(doc/failures.md). In the product the sequencer's 32-cycle bias settle covers it; the CI
form starts out of reset with the bias settled.

This run was made before `make loop-full` existed as a target, with the same bench code
(`benches/measure.py`, full mode) in a scratch folder; `make loop-full` reruns it through
signoff into build/signoff/liftring.sim.loop/spec/loop/CORNER/loop_full.
