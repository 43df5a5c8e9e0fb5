# The closed loop on transistors

## 1. The runs

The loop bench (`benches/measure.py loop`, through `signoff sim signoff/liftring.toml loop`)
runs the loop at N = 16 in the band and at the pump trim that the control logic picks at the
corner. The logic's own RTL picks them in a cold start on the loop model, which is fitted
from this run's block measurements (step (a)), so the transistor runs sit at the operating
point the chip calibrates to. Every block on
transistors comes from one netlist text: `netlist/loopctl.sp` holds the PFD, pump, filter,
preset, monitor, V-to-I and replica bias, and both the top (`netlist/liftring.sp`) and the
settling run instantiate it. The ring with its banks is `ring` in `netlist/vco.sp`.

The bench has five parts, each printed under a comment line that names its run folder.

| part | run | what is on transistors | what it gives |
|---|---|---|---|
| step (a) | the model bench's block runs at N = 16, the logic's cold start on the model (model/pll), then vco_v&lt;0.1 mV&gt; | the block measurements, the band's curve, one ring run with the loop's own loads at a static control | band and trim as the logic picks them, the curve scaled to the loop's loads |
| run (ii) | loop_tr | every block (`netlist/liftring.sp`) | count, correction, charge, hold, power |
| pump bias | loop_ibias | V-to-I, replica bias, pump input | I(ibias) at run (ii)'s control |
| run (i) | loop_settle | everything in `loopctl`; ring and dividers behavioural, fitted by step (a) and scaled by run (ii)'s free-running frequency | lock from a 0.4 ns reference lead |
| model | model/alone_ii, model/alone_i | the model bench's block measurements at the corner | the model's phase error from run (ii)'s state at the step (agree_ii_pct) and from run (i)'s start (agree_i_pct); agree_pct is the worse |

`locked` is 1 when run (i) locks by the specification's definition and run (ii) shows 16
ring cycles in every fb period, the turn of the corrected error, the charge within its
band and the hold over its last four comparisons (section 4). The settling from the 0.4 ns
lead therefore rests on run (i), and the hold on transistors on run (ii). `make loop-full`
runs the whole loop on transistors from the same start as run (ii) with a 0.4 ns step and
100 reference cycles after it, and compares the model with it from the state at the step.

## 2. The start

Every run with the ring on transistors starts as the chip does. Reset (rst_n) is held
through the operating point and released at 0.1 ns, so the V-to-I, the ring and the
divider start in the transient. The filter is charged to the control voltage for lock by
`.ic`, the preset is off and the pump is disabled. Reference edges are held back until a
pause at 14 ns, by which time the pump's bias has settled. The bench checks this at the
pump's enable (the pump's diode voltage must move less than 1 mV over the cycle before).

At the pause the run measures fb's free-running period from its edges after 5 ns and
places the reference from them. With no reference edges so far, every fb edge has left
the PFD's DN flip-flop set. One lone reference edge, a quarter period after the first fb
edge f1 past the pause, clears it. The pump is enabled half a period after f1, and the
regular reference starts in phase with fb at the next fb edge, so that the PFD pairs each
reference edge with the fb edge after it. The bench reads UP and DN at the pump's enable
and fails the run unless both are low.

The pump needs 8 ns (tt) to 16 ns (ss_hot) after its enable before its UP current is whole
(section 4), so the reference stays in phase with fb for six cycles. A second pause then
moves it earlier by the step (40 ps in run (ii), 0.4 ns in `make loop-full`), a reference
low phase away from any edge.

The operating point with reset held needs `.options rshunt=1e10 gmin=1e-10` (as in the
vco bench) at ff_cold, where the bank's MOS capacitors leave the matrix singular. The 100 pS
on vctrl draws 35 pA, against a preset leakage budget of 100 nA.

## 3. Why the earlier whole-loop run lost its first comparison

The tristate PFD keeps its state while the pump is disabled, and nothing resets it. The
earlier bench (read from its code and the review's figures, not rerun) started the
reference source with its first edge between 1 and 5 ns, while the ring, kicked out of
reset at t = 0, gave fb edges from under a nanosecond on. The first fb edge, with no
reference edge before it, set DN. The first reference edge then reset it, and from there
on the PFD paired every reference edge with the fb edge before it, reading the 0.4 ns
reference lead as fb leading by 3.6 ns. DN was high from each fb edge to the next
reference edge, so the pump, enabled half a period before the reference edge meant as the
first comparison, drove DN for about 2 ns (vctrl 0.335 to 0.201 V), and the run started
from a 606 ps error.

The same holds on the chip: the PFD's state at `pump_en` depends on which input had the
last unpaired edge. A start that the bench can judge needs the reference to lead the first
fb edge it is compared with while the PFD is idle, which the lone edge above gives.

## 4. Correction, charge and hold in run (ii)

Run (ii) judges the correction by its size. From the step on, the phase error less the
drift that fb's free-running period (measured before the first pause) would give must be
negative from the third comparison on and grow more negative to the ninth.

The charge that the filter takes at each comparison (C1 and C2 as `netlist/lpf.sp` gives
them, across their voltage moves) is fitted against the comparison's error, Q = g (e − x),
over the six comparisons after the step. The offset x is the PFD's and pump's skew (up
to 12 ps at ss_hot). The charge of the four comparisons after the step is
then compared with I_CP times the sum of their errors less x, where I_CP is the V-to-I's
pump copy at run (ii)'s control (run loop_ibias) times (8 + trim)/16 at the logic's trim. The
ratio must lie within 0.80 to 1.25, so that a pump at half or double its current, or at the
10/16 that a reversed trim bus gives, fails.

The first form of this check, with the pump enabled half a period before the first
comparison, read 4.5 fC against about 5.8 fC at tt. Per comparison the cause is plain.
The first comparison after the pump's enable moved no charge (−0.1 fC for a 40 ps error),
the second 72% of I_CP times its error, and the third on 99% (a development run of the
bench at tt before the junction areas, pump enabled 2 ns before a 40 ps lead). At ss_hot the first two moved −0.6 and 0.0 fC
and the pump reached its full current only at the fifth. The pump's UP legs take their
gate bias from the replica amplifier's output, which the legs' gate charge disturbs at the
enable and which the amplifier restores slowly. The bench therefore lets the pump settle
before the step.

Run (ii) also judges the hold. Over its last four comparisons (the seventh to the tenth
after the step) the raw phase error must move by at most 10 ps peak to peak with its mean
within 100 ps, and fb's mean period over them must lie within 0.1% of 4 ns. These are the
lock definition's three bounds, taken over four cycles in place of its 16, because run (ii)
stops ten cycles after the step and is not lengthened (it is the bench's costliest part).
The window follows from the loop's dynamics. A sampled linear model of the loop (the
pump's pulses into R, C1 and C2 of `netlist/lpf.sp` at each corner's scale, a linear ring
whose gain gives f_c, the 40 ps step on top of 27.5 ps left by the enable) was worked for
this choice and is not part of the bench. At f_c = 10 MHz it puts the first comparison
past the error's final value at the seventh (ff_cold) or the eighth (tt, ss_hot), and at
the tenth for a loop at 8 MHz. The comparisons before that are the correction itself,
which the turn and the charge check judge. The
bench prints the window's figures as hold_pp_ps, hold_mean_ps and hold_ferr_ppm, and
hold_ii is 1 when all three bounds are met.

Four cycles test a slow drift more loosely than 16 do. A steady ramp of 3.3 ps a cycle
meets the peak-to-peak bound over four comparisons (and the frequency bound, at 830 ppm),
where 16 cycles allow 0.67 ps a cycle. The definition's own 16-cycle test is the one that run
(i) meets, and run (ii) shows that the transistor loop holds its error within the same
bounds over the cycles it has.

## 5. Results

The loop bench ran at each corner on commit d4d53c4 with
`signoff sim signoff/liftring.toml -D wires=2 loop --corner C` (the two-run form, N = 16,
the doubled-wire view, the band and trim that the logic picks), at most two corners at
once, one ngspice run each. Each run's folder is
`build/signoff/liftring-w2.sim.loop/spec/loop/C`. The table gives the figures that the
bench printed.

| run | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| step (a) | band, trim (the logic's cold start) | 8, 8 | 8, 18 | 8, 4 |
| run (ii) | control at the start (V) | 0.3094 | 0.3115 | 0.3490 |
| run (ii) | free-running fb period (ps) | 4000.222 | 4000.257 | 4000.142 |
| run (ii) | ring cycles in every fb period | 16 | 16 | 16 |
| run (ii) | error before the step, at the step (ps) | 26.00, 60.09 | 33.55, 64.92 | 1.32, 41.43 |
| run (ii) | error less drift, eighth comparison after the step (ps) | −62.16 | −75.71 | −42.99 |
| run (ii) | pump current from the charge fit (µA) | 37.51 | 50.62 | 38.55 |
| loop_ibias | I_CP at the logic's trim (µA) | 37.79 | 50.70 | 38.74 |
| run (ii) | charge ratio (0.80 to 1.25) | 0.994 | 1.001 | 0.996 |
| run (ii), step (a) | pump offset, from the charge fit and in the model (ps) | −0.87, −1.04 | −8.28, −10.38 | 0.67, 0.76 |
| run (ii) | ring gain over the model's K_VCO (resolution) | 1.006 (0.3%) | 1.037 (0.3%) | 1.004 (1.0%) |
| run (ii) | power, last 16 cycles (mW) | 2.232 | 1.648 | 3.259 |
| run (ii) | hold, comparisons 7 to 10: peak to peak, mean (ps) | 5.66, −0.94 | 4.97, −9.13 | 4.97, −0.92 |
| run (ii) | hold, divided frequency error (ppm) | +472 | +414 | +415 |
| run (ii) | hold_ii | 1 | 1 | 1 |
| run (i) | control for lock (V) | 0.30949 | 0.31165 | 0.34899 |
| run (i) | start error (ps) | 395.7 | 397.4 | 393.5 |
| run (i) | settled within ±10 ps (ns) | 153 | 129 | 153 |
| run (i) | last 16 cycles: mean, peak to peak (ps) | −9.74, 6.03 | −21.72, 6.94 | −3.42, 4.27 |
| run (i) | divided frequency error (ppm) | −100 | −116 | −71 |
| run (i) | locked_settle | 1 | 1 | 1 |
| model | agree_ii_pct, agree_i_pct (%) | 1.54, 1.65 | 8.19, 1.78 | 0.97, 3.51 |
| model | agree_pct, the worse (%) | 1.65 | 8.19 | 3.51 |
| both | locked | 1 | 1 | 1 |

Run (ii)'s last four comparisons, the hold window, are given below as the bench prints
them, raw and less the drift. The second form is taken from the error at the step, as the
turn and the charge check take it, so it reads the correction and not the distance from
lock. The hold judges the raw errors.

| corner | form | 7th | 8th | 9th | 10th |
|---|---|---|---|---|---|
| tt | raw (ps) | 2.17 | −0.30 | −2.12 | −3.49 |
| tt | less drift (ps) | −59.47 | −62.16 | −64.20 | −65.80 |
| ss_hot | raw (ps) | −6.29 | −8.73 | −10.26 | −11.26 |
| ss_hot | less drift (ps) | −73.02 | −75.71 | −77.50 | −78.76 |
| ff_cold | raw (ps) | 1.77 | −0.43 | −1.82 | −3.20 |
| ff_cold | less drift (ps) | −40.65 | −42.99 | −44.53 | −46.05 |

The raw error crosses the pump's offset from the charge fit, the loop's final value,
between the seventh and the eighth comparison at ss_hot and ff_cold and between the eighth
and the ninth at tt, close to where the linear model of section 4 puts it. Over the window
it still falls by 1.0 to 2.5 ps a comparison, 5.0 to 5.7 ps over the four against the
bound of 10 ps. The divided frequency's error of 414 to 472 ppm is the same fall read as
fb's period. The fall is the loop's undershoot, which then returns at the pace of the
filter's zero. The loop model was started from run (ii)'s state at the step, as for
agree_ii_pct, and run for 31 comparisons with the parameter files of these runs (Icarus,
outside the bench). It reaches its lowest point at the fifteenth or sixteenth comparison,
and over the definition's 16 cycles from the seventh comparison it reads 8.29, 7.78 and
7.48 ps peak to peak (tt, ss_hot, ff_cold), within the bound by 1.7 to 2.5 ps. At ss_hot
the model departs from run (ii) by up to 8.19% of the step (3.3 ps), more than the 2.2 ps
left there, so these figures support the short window but do not stand in for 16 cycles
on transistors. CI does not follow the undershoot on transistors. At tt the whole loop of
section 8 (commit a0f62bf) follows a 0.4 ns step over 100 cycles and meets the
definition's 16-cycle test with 0.92 ps peak to peak.

The error before the step is what the pump's enable left (section 4). At tt the
comparisons after the first in phase read 14.3, 28.3, 35.5, 32.5 and 26.0 ps, so the
loop was still taking up the enable's disturbance at the step. The correction figures are
therefore taken relative to the error at the step and the drift.

The figures of the older build (trim 8 at every corner, before the logic's operating
point, 1.773 mW at tt) are replaced by these.

## 6. The reversed trim bus

`tests/faults/reversed_trim.patch` reverses the trim bus on the pump's instance (in
`netlist/loopctl.sp`, part of the top). Trim code 8 (01000) then reaches the pump as code 2
(00010), so I_CP is 10/16 of I(ibias) in place of 16/16. `make loop-reversed-trim` applies it
to a copy of the project and runs the loop bench at one corner (ff_cold by default); it
passes only when the bench reports locked = 0. The corner must pick a trim that reads
differently reversed: since the band search's margin and the merged PFD, tt and ss_hot pick
trims 4 (00100) and 10 (01010), which the patch leaves as they are, and ff_cold picks 2,
which arrives as 8. On commit ec98409 (with the corner's change) the run at ff_cold took band
8 and trim 2, the pump's current rose to 1.601 times what trim 2 asks for (16/10 is 1.6), the
charge check failed and the bench reported locked = 0, while the correction's sign and turn
and run (i) passed. The figures below are the earlier run at tt.

It was rerun on commit 096d649, with both transistor runs at the logic's band and trim
(8 and 8 at tt) and the model compared with run (ii) as well as run (i). The table gives
its figures beside the intact design's in CI's run of commit 215bf02. The pump's current
fell to 0.619 of what trim 8 asks for (10/16 is 0.625), so the charge check failed and the
bench reported locked = 0. The correction's sign and turn alone would have passed, and so
would run (i), which locked at the lower bandwidth. The model, whose pump table the model
bench measures on the pump cell itself, disagreed with run (ii) by 32.5% and with run (i)
by 23.0%, so the agreement row failed too.

| figure | intact | reversed trim |
|---|---|---|
| band, trim picked by the logic | 8, 8 | 8, 8 |
| error less drift, eighth comparison after the step (ps) | −62.9 | −49.5 |
| correction_ok | 1 | 1 |
| charge ratio (0.80 to 1.25) | 0.995 | 0.619 |
| charge_ok | 1 | 0 |
| run (i) locked_settle | 1 | 1 |
| locked | 1 | 0 |
| agree_pct against run (ii), against run (i) (%) | 1.78, 1.66 | 32.48, 23.03 |

## 7. The model's gain ×0.62

`tests/faults/model_gain_062.patch` scales the ring's gain inside the loop model by 0.62,
a slip in the model's code that leaves its parameter files alone. `make loop-model-gain`
applies it to a copy and runs the loop bench at tt; it passes only when the agreement row
rejects the copy. It was run on commit 096d649.

The logic's own pick, made on the patched model, took trim 17 in place of 8, because the
gain count that sets the trim fell with the model's gain, and both transistor runs used it.
The transistors still locked, and the model left them by 30.7% of the step against run (ii)
and by 21.7% against run (i), so model_agreement (at most 20%) failed. loop_ring_gain
passed at 1.007, because it holds the transistor ring against the K_VCO that the model is
given, and the patch acts after that parameter. A gain error that came from the ring's
measurement would move that parameter and fail loop_ring_gain as well.

| figure | intact | model gain ×0.62 |
|---|---|---|
| band, trim picked by the logic | 8, 8 | 8, 17 |
| charge ratio | 0.995 | 0.996 |
| loop_ring_gain | 1.008 | 1.007 |
| locked | 1 | 1 |
| agree_pct against run (ii), against run (i) (%) | 1.78, 1.66 | 30.72, 21.72 |
| model_agreement | met | failed |

## 8. The whole loop at tt (make loop-full)

`make loop-full` runs the bench through a configuration of its own in build/, which adds
patience 3 to the project's, because the whole loop outgrew the loop bench's 90 minutes.
It was run once, in the background on one core, on a clean clone of commit a0f62bf (the
doubled-wire view, the bias chain at eight times its current and the PFD's enable; the
trim at tt is 8, which the logic also picks there, and the model is the one before the
pump's offset was added). The machine carried other runs, at times twice as many as its
cores, so the run's cost is not a quiet figure. The plot is doc/img/lock_tt.png. The whole
loop locked, with these figures.

| figure | value |
|---|---|
| band, loop's loads at the control | 8, 3.99946 GHz at 0.3093 V |
| free-running fb period before the pause | 4000.20 ps |
| error before the step, at the step | 27.5 ps, 418.0 ps |
| ring cycles in every fb period | 16 |
| settled within ±10 ps of the final mean, after the step | 192 ns |
| last 16 cycles: mean, peak to peak | −1.41 ps, 0.92 ps |
| divided frequency error, last 16 cycles | −15.4 ppm |
| power, last 16 cycles | 2.229 mW (VCO 2.026, output 0.114, divider 0.065, PFD and pump 0.024) |
| locked | 1 |
| agree_pct, model from the state at the step against this run | 1.19 % |
| cost | 114.4 CPU-minutes (the whole deck 108 min), on a loaded machine |

The model started from the transistor loop's state at the step and ran the same reference
edges. Its phase error stayed within 1.19% of the step of the transistors' at every edge.
These transients are noiseless, so none of their figures is random jitter.

The record before this one (commit 8958ed1, before the bias chain's scaling and the
doubled wires: 192 ns, 1.771 mW, 3.02%) is replaced by it.

## 9. Cost

The runs of the loop bench are single-threaded ngspice processes, one at a time. The table
breaks down the tt run of section 5 from its log's CPU lines.

| part | time (min) |
|---|---|
| the model bench's block measurements at the corner, step (a)'s ring run | 2.0 |
| run (ii), about 87 ns of the whole deck at 2.5 ps | 7.9 |
| run (i), 248 ns with the ring behavioural | 3.7 |
| the jitter budget (tt only) | 0.9 |
| the model's and the logic's runs, the pump bias run, the script | 0.2 |
| in all | 14.7 |

The ss_hot and ff_cold runs took 14.3 and 14.1 minutes (run (ii) 8.8 and 7.6). A run of
the same tt figures on the commit before took 16.8 minutes (run (ii) 9.0) beside other
runs. The hold adds no simulation, since it reads run (ii)'s edges. The budget's yardstick
(the vco bench at tt and −40 °C) was not run with these, so they give the bench's shares
more than its cost on another machine. The older build's record (28 minutes at tt, 13.4 of
them run (ii)) is replaced by these.

## 10. The operating point, the model against transistors and the ring's gain

Both transistor runs take the band and the pump trim that the control logic picks. Step (a)
writes the model's parameter file from its block measurements, and the logic's RTL closes
the loop around the model in a cold start at N = 16 (the model bench's testbench, run
model/pll/cold_n16). When the logic picks another band than the one whose lock step step
(a) measured, the bench measures that band's lock step (run lock_again_n16), writes the
file again and repeats the cold start, which must pick the same band. The bench prints
band and trim under the note that names the cold-start run.

The model is compared with the transistors twice, and agree_pct is the worse of the two.

| figure | model started from | compared with | gap taken over |
|---|---|---|---|
| agree_ii_pct | run (ii)'s vctrl and C1 a quarter period before the step, and its error at the step (model/alone_ii) | run (ii)'s ten comparisons after the step, on transistors | the 40 ps step |
| agree_i_pct | run (i)'s lock control and start error (model/alone_i) | run (i), whose ring is fitted from step (a) | run (i)'s start error |

In the run (ii) comparison the model starts at run (ii)'s free-running frequency (section
11), and both trajectories are taken less their error at the step and run (ii)'s
free-running drift, as the charge check does (section 4). Run (ii) is not lengthened. The model runs are short, so Icarus runs them,
and the bench's one Verilator build serves the logic's cold start.

The model carries the pump's timing offset (`cp_offset` in its parameter file). The model
bench's PFD run measures it from the pump's charge at three pairs of edges into a held
control, with the standing current (leakage, about 50 nA at ss_hot) taken over a whole
reference period as the loop sees it, and with the pump's own UP and DN mismatch over the
reset pulse taken out, since the model's pump tables give that part already. In the model
the source that must gain charge is released |cp_offset| after the other at the end of
the reset pulse.

Run (ii) also judges the ring's gain. Each fb period from 5 ns on is set against the mean
control over it, moved earlier by the control path's delay and pole, and a straight-line
fit gives dT/dv and so df/dv = −N/T² dT/dv. Its ratio to the model's K_VCO at the band's
lock point (step (a)) is printed as ring_gain_ratio only when the fit resolves the slope
to 3%. Otherwise the bench prints the resolution (ring_gain_res_pct) and the step that
would resolve it.

## 11. The model's start in the run (ii) comparison

The figures at the logic's operating point are those of section 5.

The model's band table carries the model bench's loads and not the loop's, so at run
(ii)'s starting control the model's fb period is 3999.894, 3999.740 and 4004.134 ps against
the ring's 4000.222, 4000.257 and 4000.142 ps (tt, ss_hot, ff_cold, the runs of section 5).
Started at the same vctrl, the model drifted 0.4 ps a cycle from the transistors at
ff_cold, and taking each run's own open-loop drift out counted drift that the closed loop
corrects. The model is therefore started with vctrl and C1 moved together by the control
that gives its ring run (ii)'s free-running period (−0.09, −0.22 and +0.98 mV), as run
(i)'s fit is scaled through the same frequency, and run (ii)'s drift is taken out of both
trajectories. With the earlier form the runs of commits a34c2c0 (tt, ss_hot) and 32350f2
(ff_cold) printed agree_ii_pct of 3.46, 20.37 and 67.76%.
