# liftring design failures

Each design failure met while building liftring is kept here with its cause and its fix,
newest last within each block. A figure names the run that showed it.

## 1. VCO (vco_vi, vco_bias, vco_stage, capbank)

1. **Current limit inside the V-to-I loop.** A PMOS from the forced node into the pass device's gate added its current to the copied current: +42% at vctrl = VDD. Fix: a separate clamp pair whose tail current is mirrored into the gate.
2. **Clamp current into the OTA's diode node.** It overloaded the OTA's 2-fin mirror; the node fell to the tail and the current ran away (134 µA against 58 µA). Fix: the clamp has its own PMOS mirror with a tail 1.5× the OTA's.
3. **Clamp reference at 0.84·VDD.** The forced node reached 0.6 V, the pass device left saturation and the copies gained 23%. Fix: reference at 0.80·VDD; code 15 at vctrl = VDD runs about 5% above f_hi.
4. **V-to-I sized for e = 0.8.** With I·R_VI = 0.9 V the band span was only 15%. Cause: the symmetric loads' swing grows as √I, so e = d ln f / d ln I is about 0.46. Fix: I·R_VI = 0.59 V (R_VI = 29.5 kΩ), for a 25–27% span. K_VCO at 4 GHz is about 3.1–3.5 GHz/V, not 3.6.
5. **4-fin reference diode in vco_bias.** Its 0.46 V gate left the tail copies about 0.2 V of headroom at 0.665 V. Fix: an 8-fin diode and 96-fin tails (0.39 V).
6. **Bank units of 17 fins.** The top step was 9.4%. Fix: 16-fin binary units and a fixed 100-fin capacitor.
7. **Operating point at ff_cold −40 °C with en = 0** (ring and bank nodes held only by leakage) failed, and a 20 ps en edge stopped on "timestep too small". Fix in the benches (numerical): `.options rshunt=1e10 gmin=1e-10` and a 100 ps en edge.
8. **Slow start of a noiseless ring at ss_hot 125 °C** (3.4 ns from a numerical seed) was cut off by a 3 ns first segment. Fix: a 5 ns segment with a fixed number of longer retries.
9. **Too short a window before the control-path step at ff_cold 125 °C** (two whole periods). Fix: the step comes 2.5 ns after start-up, with a 1.5 ns window and a check that the ring had settled.

## 2. Divider and buffers (d2s, div2, cnt, obuf)

1. **Chain runs fail at 5 ps steps** ("timestep too small" at d2s's input, at random times); R, C, the integration method and the tolerances did not help. Cause not found (a solver trait with these models, not the circuit). Fix: the chain runs at a 2 ps maximum step, the counter alone at 4 ps, and a run that still fails is redone at half and a quarter of the step (a fixed number of tries).
2. **The chain's operating point failed at ss_hot 125 °C** (the counter's static latches). Fix: `.options rshunt=1e10`.
3. **The operating point failed on rstb at tt and ss_hot −40 °C.** Fix: logic pins driven through an inverter output stage, not a bare resistor, and `.nodeset` of the reset state.
4. **One deck with all 25 unused-state counters ran over 10 minutes** where one counter takes 6 s. Fix: one run a state.
5. **The first fb period after reset was M+1** when reset left the count at 10 or more. Fix: reset also clears bit s3 asynchronously.
6. **Bench bug:** the recovery check failed states that needed two terminal counts, which the criterion allows. Fixed.

## 3. PFD, pump, preset, window monitor

1. **Pump dummy switches** (half-size, drain tied to source) gave a singular matrix inside the BSIM-CMG model; DC failed at ss −40 °C. Fix: removed; the ports up and dnb are kept for the interface but unused inside.
2. **Pump DC sweeps at −40 °C** aborted on the floating switch-source nodes with both switches off. Fix (bench, numerical): `.option itl1=1000 itl2=2000`.
3. **vpreset first sizing** (1.4 kΩ divider, 16/8-fin switches, 24-fin gate) held 0.52·VDD with 1.28 kΩ source resistance: ASAP7 pass devices are 7–14 kΩ a fin near 0.3 V. Fix: 48/48-fin switches, a 64-fin slvt gate, a 750 Ω divider (0.7 mA during hold only).
4. **vmon with lvt long-gate mirror loads:** the input pairs ran near triode (65 mV of Vds at 0.8·VDD); lo drifted to 0.174·VDD at ss_hot 125 °C, hi was only 3.5σ from the window at tt, and ngspice aborted at the switching instant when en was driven through a resistor. Fix: slvt loads and second stages, pull-downs in place of NOR gating.

5. **Five-bit trim on one shared switch each side.** With the 16-unit trim4 legs added and the UP and DN switches widened to 24 fins, code 31 gave 81 µA, not 99 µA, at tt (−18%, development deck). Cause: the shared switch's drop grows with the code while the input diode's copy of it carries a fixed current, and at moderate inversion 9 mV of source difference costs about 17% of the current. Fix: every leg has its own switch, one fin a unit, and the diode's and the replica's copies use the same one fin a unit, so the ratio holds at every code (3.6–4.6% from mid-window across the window at codes 0, 8 and 31, every corner). The PFD now drives 39 fins on dn and upb.
6. **Pump DC operating point at ff_cold, code 0, DN only,** converged only with `rshunt=1e10 gmin=1e-10` in the development deck, as in the vco bench (numerical).
7. **vctrl drifted up in holdover at ss_hot.** With the reference lost and the pump stopped by pump_en, vctrl rose 27.4 mV over 10 µs at ss, 0.665 V, 125 °C (row holdover_drift, limit 5 mV; pfdcp bench at commit 13c664f). Cause: with en low only the legs' gates and switches were off, and the UP legs' off current beat the DN legs' by 44 nA (a DC deck with vctrl held at 0.295 V). Fix: while en is low, every UP leg's source is pulled to ground and every DN leg's to VDD (one rvt fin each), so the off legs are reverse-biased: 2.3 nA net in the same deck, and −1.5 mV over 10 µs in the bench (commit 167f0e2). The pulls were lvt first, and their own leakage in lock moved the static phase error from 88.6 to 90.5 ps (commit 096d649) (doc/attempts/holdover_drift.md).

## 4. Closing the loop (netlist/liftring.sp, benches/measure.py)

The loop was closed on behavioural blocks first (a B-source phase-integrator ring, a phase divider, a behavioural PFD and pump: locked at tt, 0.4 ns lead settled to ±10 ps in about 190 ns), then each block was swapped for its transistors.

1. **PFD swapped in, starting with fb high and ref low:** the starting DC solution did not converge. Fix: the settling run starts with both inputs low.
2. **Steps above 5 ps** (10 ps in the settling run; 5 ps with the ring on transistors) stopped ngspice with "timestep too small … trouble with node ref" when fb's edge flipped the PFD; damping, gear, more capacitance on ref and reltol did not help. Fix: 2.5 ps with the ring on transistors, 5 ps in the settling run.
3. **vpreset and vmon swapped in together:** the whole deck's starting solution failed, and ngspice's fallback ignored `.ic` (vctrl came up at 0.18 V). Fix: `.options itl1=500` and a check that vctrl starts at its `.ic` value.
4. **The first CI-form run gave locked = 0** (signoff sim loop --corner tt, 16:22–16:56): with the V-to-I enabled at 0.2 ns and the pump at 7.5 ns, a 48 ps reference lead gave net DN charge (−7.3 fC, vctrl −3.2 mV) over the first four comparisons. Cause: the pump's bias takes about 20–25 ns after the V-to-I's enable to balance. Fix (bench): start out of reset with the bias settled in the starting solution and the ring kicked by `.ic` on its outputs. The product's sequencer waits 32 reference cycles (128 ns) for the bias.
5. **The divider's starting state varies:** its first fb edge came as late as 4.7 ns, so a 7 ns pre-run held only one edge. Fix: a 10.6 ns pre-run.
6. **A fragile starting solution** converged only when the transistor run used the pre-run's vctrl to the last digit. Fix: reuse it exactly.
7. **ngspice kept every node** (1.2 GB). Fix: `.save` only the vectors each run reads.
8. **ss_hot, whole deck:** the starting DC solution does not converge with the ring kicked and out of reset (rshunt, gmin, itl1 = 1000 tried). Fixed by item 9.

9. **The whole deck's operating point failed at ss_hot and ff_cold** (singular matrix inside the bank's MOS capacitors). Fix: reset held through the operating point and released in the transient, with `rshunt=1e10 gmin=1e-10` as in the vco bench; ss_hot converges by source stepping.
10. **The PFD held DN at the pump's enable** (the whole loop started from 606 ps, not 400 ps). Cause: nothing resets the tristate PFD while the pump is off; the first fb edge came before any reference edge and latched DN, and the PFD then paired each reference edge with the fb edge before it. Fix (bench): one lone reference edge clears DN before the pump's enable, and the bench checks that UP and DN are both low there. Fix (design): the PFD's enable, tied to pump_en, holds both flip-flops reset while the pump is off (section 11, item 6; row pfd_start_error).
11. **Run (ii) read 4.5 fC against about 5.8 fC.** Cause: the pump's UP current arrives slowly after pump_en (at tt the first comparison moved about 0 fC, the second 72% of I_CP times its error, the third 99%; at ss_hot full current came at about the fifth). Fix (bench): the reference runs in phase for six cycles before the step, and the charge check fits the pump's offset. The slow UP turn-on itself is open (section 11).
12. **Bench bugs:** a brace in the control language, a wrong node path, a printed vector the runner cannot parse, and charge windows past the end of the run. Each cost a run and was fixed.

## 5. Control logic (rtl/) and its bench

1. **Trim rule aimed at 10 MHz on the span-average gain.** f_c came out at 11.0–12.1 MHz in the model (tt N = 14 at 12.12 MHz, above the row). Cause: e at the lock point is 6–26% above its average over 0.40–0.70 VDD. Fix: the rule aims at 8.5 MHz on the span average, which gives 9.3–10.9 MHz at the lock point (logic bench, cold starts at the three parameter sets).
2. **First write after reset lost.** A write in the first bus access after the release was dropped, because the registers sat behind the two-flop reset synchroniser, so a cold start at N = 14, 18 or 20 ran at N = 16. Fix: the registers reset on rst_n directly, and the bus is idle at the release.
3. **Unknown outputs after reset in the four-state run.** The fb-domain counters stayed X because a reset level without an edge never fires and fb does not run during reset. Fix: the testbenches drive rst_n from X to 0.
4. **Icarus rejected trim.sv** (an enum set from a conditional expression), and the bench exited 1 as it must. Fix: plain if/else.
5. **Testbench bugs.** The aligned-fb pulse was longer than the gap to the next edge (171 of 256 edges counted), and forcing vmon on a clock edge gave 32 samples instead of 31. Fix: a shorter pulse, and forces applied between edges.
6. **Lost reference declared at a cycle slip.** The first detector sampled a toggle of ref's rising edges on fb's falling edge, so an fb period without a rising edge (a slip of a fast fb, or a missing fb edge where a forced fb took over) read as a lost reference and cleared pump_en. Fix: both ref edges in a Gray count (three bits of rising edges and a toggle of falling ones) sampled on fb's rising edge, so every fb period between ref/2 and eight ref periods sees a change.
7. **Lock 0.4 µs late at cold start** (2.48 µs became 2.84–2.95 µs in the logic bench at tt) with the first drift rule, which restarted the clean count at every sign change of the phase after 32 or 64 cycles on one side. Cause: the loop's settling tail crosses zero phase once about 105 cycles after the loop closes. Fix: the rule acts only after a slip from lock, which the drifting loop of the slip case always shows.
8. **Testbench bug:** in a two-state simulator rst_n = X is 0, so the first restart gave no reset edge and the fb-domain flops left time zero unreset. Fix: rst_n starts at 1.
9. **Band after a restart differed from a clean start's** (band 8 for 9 at ff_cold, N = 16, after a reset in the search, and 11 for 12 at tt, N = 20, after a write of N). Cause: the count's resolution, not the restart. The trial band lay less than one count below the threshold (mean 63.79 and 63.20 of 64), and fb's phase at the window start, which follows the ring's history since it started, set the count to 63 or 64. A clean start at tt released 0.1 or 0.3 ns after ref also picks band 11 (a traced logic-bench run at commit ff5839c). Fix: none in the logic, because any count window has such a boundary and both bands lock inside the control window. The rule is stated in the register description, and the logic bench accepts a different band only at a trial read as 63 and 64.
10. **Lock on a slipping loop at its first closure.** With the control held from the closure at 0.70 or 0.75 VDD and the ring 0.5% off N·f_ref, lock rose once at every closure tried (16 of 16 at each parameter set, with 0.56 to 1.80 ns of phase error, in the logic bench at commit ff5839c with the held-control case added). Cause: the drift rule of item 7 acted only after a slip from lock, and a loop slipping once in 200 cycles passes 199 clean cycles between slips. Fix: a zero crossing that ends a run begun at a slip or at the closure holds lock off for 112 cycles, unless the sign comes back more than three cycles later, as jitter brings it back in a settled loop. The first three cycles after the closure are not counted. A first version counted them and locked once in 288 closures, at ff_cold, on a sign left from before the closure. A settling loop whose first crossing comes late and whose sign stays now locks 112 cycles after that crossing, so the model's noiseless cold start at tt with N = 16 takes 2.909 µs against 2.473 µs (model bench at commits de553b3 and ff5839c). Slips slower than 0.45%, and a closure transient that turns the phase round, can still raise lock (listed misses held_slip_slow and held_slip_reversal, described under lock and loss of lock in the control logic's description).

## 6. Loop model (model/) and its bench

1. **Preset source resistance read as −380 Ω** (the DC source's current sign). The model's own parameter check stopped the run. Fix: the bench takes −dV/dI and checks that it is positive.
2. **Table levels near 0 V did not settle in 2.5 ns,** because the V-to-I is slow there. Fix: the table starts at 0.20 VDD and allows 2% spread between periods.
3. **Slow ring start at ff_cold** when started at 0.20 VDD (over 7 ns). Fix: every table run starts its ring at the preset first, unmeasured.
4. **PFD deck's operating point failed at ff_cold.** Fix: rshunt and gmin, as in the other benches (numerical).
5. **Bias start-up deck stopped on "timestep too small"** while the pump's enable ramped with the V-to-I. Fix: pump_en held high, as the chip holds it.
6. **Phase error quantised to 1 ps in Verilator,** which rounds delays to whole picoseconds. Fix: every event keeps its exact time in a real, and Verilator and Icarus agree within 1 fs.
7. **False cycle slips at lock** when fb and ref edges fell in the same picosecond. Fix: the checker counts fb edges between falling reference edges.
8. **Calibration failed in the four-state Icarus run** because rst_n started at 0 with no edge and the fb-domain counter stayed X. It was the testbench's fault. Fix: reset asserted by an edge.
9. **An early tt run gave bw_max 12.11 MHz at N = 14** (trim 11) with the first trim rule and the netlists before junction areas, because the gain at the lock point sits above the span average. The rule aimed lower (section 5, item 1) brings it to 9.85–10.11 MHz.
10. **The checker's calibration-failure assertion did not accept a gain that cannot be measured** (fb stopped), a cause the logic reports. Fix: the checker accepts cal_fail after 64 reference cycles without an fb edge.

## 7. Bench cost and solver

1. **The divider chain's operating point is fragile.** At tt −40 °C, M = 7, 23.78 GHz, it failed ("singular matrix" next to the counter's latch node fs2_mb, then gmin and source stepping) after the ring stand-in's levels moved by 0.1 mV. KLU solved that deck, but at 125 °C, M = 10, KLU failed where the default solver worked. Cause: the counter's latches, held in reset, leave the matrix close to singular. Fix: a deck whose operating point fails is rerun once with the other solver.
2. **A 5 ps counter step collapsed** at ff_cold −40 °C ("timestep too small" in 40 of 47 recovery runs and both ratio-change runs, with either solver). Fix: the counter runs at 4 ps.
3. **The M = 7 limit at 27.09 GHz (tt −40 °C) passed or failed with the solver** and a 0.1 mV level change. The reported limit is M = 10's 23.78 GHz either way.
4. **The worst of the two divider limits could pass a NaN** (the old min(f7, f10) with a failed M = 10 run), found by the measurement tests. Fix: each limit is checked before the pick.
5. **KLU on the whole loop deck.** Run (ii)'s operating point failed at ss_hot ("Transient op failed, timestep too small"), and KLU was slower than the default solver on the loop's and the ring's decks side by side. Fix: KLU stays off those decks.
6. **Step (a) taken from the model bench's band table alone** started run (ii) off 4 GHz (3.99904 GHz at tt, 4.00381 GHz at ss_hot, which moved correction_8 at ss_hot from −58.9 to −33.9 ps). Cause: the table counts two periods with the model bench's ring loads, which run 0.1–0.7% off the loop's, and a least-squares quadratic over five points. Fix: the lock step gives the level and slope, and one ring run with the loop's own loads scales the fit.
7. **Four unused counter states a run** cost as much as four runs of one. The vco bench keeps one state a run.
8. **chgtol 1e-16 with a larger step in run (i)** lost accuracy. Scratch runs of run (i)'s deck at tt, as CI's run of commit 9e7588c wrote it, were compared with the same deck at a 2 ps step and chgtol 1e-17 (1277.6 CPU seconds), which stopped at 252.2 ns with settle_ns 157.21. The bench's 5 ps step with the default chgtol kept fb's edges within 0.26 ps of that run and vctrl within 14.5 µV, and stopped one check sooner (248.2 ns, settle_ns 153.21). At 10 ps with chgtol 1e-16 the edges were within 0.77 ps and vctrl within 36.4 µV, and pe_pp_ps read 5.25 against the reference's 6.11 (6.03 at 5 ps), fdiv_err_ppm −87.5 against −101.8 (−100.4) and agree_i_pct 1.71 against 1.64 (1.65). Over the 5 ps run's own last 16 comparisons the reference read 6.44 ps and −107.4 ppm. The 10 ps run's stop and settle_ns matched the reference. It took 289.6 CPU seconds against 521.4 for the 5 ps deck at a similar load (68150 Newton iterations against 111361). At 7.5 ps with chgtol 1e-16 the edges were within 0.47 ps and vctrl within 18.7 µV, with pe_pp_ps 5.41 and fdiv_err_ppm −90.1, in 336.2 CPU seconds (82588 iterations). At 5 ps with chgtol 1e-16 the edges were within 0.24 ps and vctrl within 10.7 µV, with 4% more iterations than at the default chgtol. At 50 and 100 ps the run stopped on "timestep too small … trouble with node ref" at the first fb edge (1.54 to 1.56 ns), with gear and with xmu 0.4 as well. Cause: the step crossed fb's edge at the limit (10 ps points through the 20 ps edge) and shrank only where the PFD itself switched. fb comes from the behavioural divider's ideal voltage source through 500 Ω into about 1 fF, which holds more charge than 1e-16 C, so the lower chgtol does not tighten the truncation test on that path. A 1 aF capacitor on the divider's source node moved the 10 ps run's edges by at most 0.07 ps, and stopped a 20 ps run at 73.17 ns on the same error. Fix: none, run (i) keeps 5 ps and the default chgtol.

## 8. Wire loads and the top

1. **Second wire loads.** The top put {cwire} on ckp, ckn, ckd, ck2, ck2b and cko, the loop's control level on up, upb, dn, dnb and icpb, and several bench decks on the same nets, although each net is already loaded by the block that drives it. In the doubled-wire view that gave the PFD's outputs three wire loads. Fix: one wire load a net, placed in the driving block. At tt the top's change moved the divider's delay from 87.93 to 86.06 ps and the power from 1.7789 to 1.7780 mW (loop bench).
2. **Passives against transistors at the slow corner (open).** With slow transistors at 0.665 V and 125 °C and every R and C ×0.8, band overlap is 0.87% (codes 14 and 15), the least bandwidth 6.10 MHz at N = 20 with the trim at 31, and the lock time 4.04 µs (doc/crossings.md). Cause: R_VI 20% low raises the ring current ×1.45 across the window and takes the ring to its speed ceiling at ss 125 °C (6.98 GHz with vctrl at VDD against 6.87 GHz at code 15's window top). The fast bands' span halves, K_VCO falls to 0.90–1.29 GHz/V, and the trim would need about 3.2×. Not mended yet.

## 9. PFD and pump bench (pfdcp)

1. **Sixteen seeds in one lock deck** cost more than sixteen decks of one (311 s against 144 s), because each copy's fb edges force small steps on every copy. Fix: one seed a deck.
2. **KLU in the lock deck** gave seed 7 at ss_hot an operating point with 3.75e16 A of supply current, then "timestep too small". Fix: no KLU in the lock decks.
3. **A maximum step of 30 ps or more** stopped runs at hold or en near the first edges. Fix: 20 ps (replaced by item 9).
4. **Six pump copies in one window deck at ff_cold** converged only after 7 minutes. Fix: one copy a deck, about 1 s each.
5. **vmon with sixteen copies in one DC deck** fell back to gmin stepping at every comparator flip (263 s at ff_cold). Fix: one seed a deck, about 18 s in all.
6. **Zero-charge offset from three points** was off by up to ±7.6 ps, because the charge bends between offsets. Fix: a second run at the estimate and one Newton step.
7. **Starting state.** Skipping the warm-up cycle needs the PFD reset at the start. Fix: `.ic` on qu and qd and a check that UP and DN are low and vctrl at its value (within 1.4 ps of a run with a warm-up cycle).
8. **Bench bugs:** braces in a control-section `dc` line and a reversed sign after moving the window's ammeter. Each cost one run.
9. **The step crossed the PFD's edges.** With ngspice's default chgtol (1e-14 C, far above the charge on a node of a few fins) the truncation test let 20 ps steps cross the edges, so the step limit alone set the accuracy. In the bench at commit 21a3283, against scratch runs of the same decks at a 2 to 5 ps step with chgtol at 1e-17 or below, seed 16's zero-charge offset at ss_hot was 5 ps off (−88.98 ps against −83.3 to −84.1 ps, the spread being the operating point's tolerance) and the start error at ff_cold 4.3 ps (22.06 against 17.80 ps). Fix: chgtol = 1e-16 in the lock, start, ripple and droop decks, so the step follows the edges and grows between them (limits of 200 ps in the lock and droop decks, 100 ps in the start and ripple decks). The lock decks' operating point also goes straight to source stepping, since gmin stepping failed in every one.

## 10. Jitter budget

1. **The impulse sensitivity against a fitted period.** The ring's period still drifted by 0.01 ps a cycle as its bias settled, an error of up to about 50% on small kicks. Fix: an unkicked twin run of the same deck, compared crossing by crossing.
2. **Node capacitance from the kick's step.** Earlier kicks left ±1.5 mV of offset against a 2.5 mV step. Fix: the difference is taken from the kick's start and fitted back to its centre.
3. **The ring's bias noise.** The first budget, without the V-to-I's and the replica bias's noise, gave 1.87 ps at tt. With them it gave 6.02 ps, against 4 ps. Cause: the pass devices, the ring reference mirrors, the reference diode and the resistors of the bias chain, 88 nV/√Hz referred to vctrl at a K_VCO of 3.7 GHz/V. Fix: the chain at eight times its current with its resistors at an eighth and the pump's copy unchanged, 33 nV/√Hz and 2.82 ps at tt (doc/attempts/random_jitter.md).
4. **The model bench's bias run stopped at ff_cold with the scaled chain** ("timestep too small" at en, 0.975 ns). The run is close to a convergence failure with either chain: it passes or fails with the fin count of single devices, and passes with the models' gate tunnelling turned off. Fix (bench, numerical): the enable ramps over 5 ns, and the settle is taken from the ramp's middle. A first mend that reran the deck after a solver stop printed ngspice's message, and signoff voided the whole bench on it, as it must.
5. **The control step's fit at the fast edge.** With the scaled chain the control path is almost a pure delay, and the single-load vco bench at ss_hot 125 °C fitted its pole at the 1 ps end of the range and stopped. Fix: a pole at the fast end stands (its lag at 12 MHz is 0.004°), one at the slow end still fails.
6. **The pump's noise fit at ss_hot.** The budget read the pump's white level at 100 MHz and checked the white-plus-1/f fit at 10 MHz alone. At ss_hot it missed by −10.04% there with the ring stage of commit 4afd633 (−9.87% with the committed stage), and the model bench stopped. Cause: the pump's replica loop rolls off the replica leg's noise, about half the white level, with a pole near 0.2–0.3 GHz at ss_hot (above 1 GHz at tt and ff_cold), so at 100 MHz the spectrum already lies 10% under its level at 10 MHz. Fix: the pump's .noise runs at five points a decade and is fitted from 100 kHz to 100 MHz as 1/f plus white with a pole on part of the white, every point within 10%, and the white level below the pole is used. The fit misses by at most 0.81% at tt and 0.23% at ss_hot, with a pole at 282 MHz there (model bench at commit 4c8f8fc).

7. **The pump fit named a pole on a spectrum without one.** On a clean white-plus-1/f spectrum every pole of the search fits to rounding, with the pole term at most about 1e-11 of the white, and which pole won depended on the machine's arithmetic: the unit test test_pump_fit_known_white_and_flicker read 15.8 MHz in place of no pole on the clean clone of commit 62844bd on this session's machine, and passed in CI's run of commit d70c3da. Fix: a pole term under 1e-9 of the white level names no pole. The white level and k were right either way. The test test_pump_fit_pole_floor_both_sides checks a part of 1e-4 of the white (pole named) and one of 1e-12 (none).

## 11. Plain decks, the PFD's enable and the logic's flow

1. **A number moved by its written form.** The model bench's first plain decks passed the .tran step and the PWL times as .param values, and at tt kvco_n14 moved from 3.08865 to 3.08864 GHz/V and bw_n14 from 9.79551 to 9.79549 MHz. The vco bench at tt −40 °C moved its start-up from 1.085 to 1.188 ns and the fitted control pole from 120731 to 7977 MHz. Cause: ngspice reads a parameter put back as `2.800000000000000e-01` one unit in the last binary digit away from a typed `0.28`, and the ring starts from a balanced operating point whose microvolt imbalance (−1.24 against −0.62 µV) sets how long it takes to start. Fix: the model bench writes its .tran numbers and PWL points as text in their former format, and every model run is bit-identical to CI's run of commit f16c9f5. The vco bench keeps its parameters, and the moved figures stand with this cause (vco_startup 1.19 ns against 64 ns; vi_lag_deg, the judged figure, 0.086° against 3°). The start-up at −40 °C rests on that imbalance, so a defined small kick would make it repeatable.
2. **A .meas beside a .control block ran the transient twice** in batch mode (the divider chain's runs took 40–46 s instead of about 20 s). Fix: the measures sit inside the .control block and read their window through .csparam.
3. **A .nodeset on a port of div2** (xdv2.q, xdv2.qb) named nodes that do not exist. ngspice had only warned; with values filled from parameters it stopped on a syntax error. Fix: those lines are left out, as they had been in effect.
4. **A reordered whole-loop deck moved run (ii)** (f_free +18 ppm, the pump's offset fit from −0.470 to −0.868 ps at tt). Cause: another matrix order changes the round-off and the time steps. Fix: the plain deck keeps the former order and its unloaded supply, and run (ii) then equals CI's at tt and ss_hot. At ff_cold the filter's .ic, now a parameter, lands the operating point slightly elsewhere (correction_8 −46.34 to −46.13 ps).
5. **Run (i)'s first stop by count stopped in the undershoot.** At ss_hot the flat trough meets the lock test at 133 ns with a mean of −60 ps against −23 ps settled. Fix: the test must hold at eight checks in a row. The settling run now ends at 248, 312 and 224 ns (tt, ss_hot, ff_cold) and not at 320 ns.
6. **The PFD's first enable lengthened the reset pulse** (a NAND at the first delay stage: +1.4 ps at tt, +2.1 ps at ss_hot, and the static phase error at ss_hot from 88.59 to 90.05 ps). Cause: the enable device's drain loaded the slow first stage on the edge that starts a reset. Fix: a NOR at the reset chain's last stage (+0.5 ps at tt, static phase error 88.60 ps).
7. **pfdcp lock runs at ss, 0.665 V, −40 °C stopped** on "timestep too small" at a 20 ps step (the PFD without its enable does the same). Fix: one retry at 10 ps, printed.
8. **The flow's crossing constraint named registers** and missed bit 2 of a Gray count, which synthesis had merged with the binary count's top bit, so that bit was timed as an ordinary fb-to-ref path. Fix: the maximum delay is written between the two clocks.
9. **A hold margin of 50 ps stopped the flow** (658 hold buffers at the clock tree step, RSZ-0060). Fix: 20 ps. The least hold slack is 16 ps at the fast corner.
10. **The flow bench's parasitics check counted drivers of empty nets** (96, unused half-adder outputs and the tree's dummy loads). Fix: only drivers whose net has a load count, and ports always.
11. **The PFD's enable swallowed the first reference edge.** The sequencer raised pump_en on ref's rising edge, so the PFD left reset just after that edge. With fb 0.4 ns late, the first fb edge then set DN for 3.7 ns (a scratch deck of the review of the layout step), and the model's cold start at tt, N = 16, locked 24 ns later than before the enable (2.4968 against 2.4728 µs, model bench at commit 89fee22). The start run had passed because it enabled 0.5 ns after ref. Fix: pump_en is registered on ref's falling edge, and the start run enables there (pfd_start_error 20.3 ps at tt; the model's lock at N = 16 back at 2.4728 µs).

## 12. Open

1. **The pump's slow UP current after pump_en** (section 4, item 11) is the pump's bias settling after the V-to-I's enable, not pump_en: icpb settles within 1 mV at 29 ns (tt), 33 ns (ss_hot) and 15 ns (ff_cold), and vbp inside the pump at 36, 43 and 59 ns (a cp, V-to-I, PFD and filter deck). The sequencer's 128 ns bias settle covers it. The loop bench enables its pump earlier and lets it settle over six reference cycles before the step.
2. **Passives against transistors at the slow corner** (section 8, item 2). The crossings after the bias chain's scaling show the cause to be the ring's gain e at the high current that small resistors set, not its speed ceiling (doc/attempts/crossings.md).
3. **Static phase error at ss, 0.665 V, −40 °C with R and C ×1.2**: 105.8 ps for seed 12 against 100 ps (pfdcp bench at commit a9e0f88, with the PFD's stops and the crossing's own parameter set). An earlier make crossings run, before both, gave 113.1 ps, and make crossings at commit 895f140 read no pfdcp row there (item 10). No mend has been tried (doc/attempts/crossings.md).

4. **The droop deck stopped at ff_cold** on "timestep too small" at node rst_n, at 20 and at 10 ps, once its pump stop moved from 12 to 14 ns (the logic's measured stop, because DN slows the ring). A 1 fF load on rst_n or a gear integrator did not help. Fix: a second retry at 5 ps, which runs.

5. **A run (i) that stops on "timestep too small" restarts at every check.** The deck's lock-test loop resumes the analysis after each check, and after an abort each resume starts again from zero. A scratch run at 100 ps restarted 34 times in 410 CPU seconds before it was stopped. The bench reports the error only when the loop reaches tstop or the run's 60-minute limit, so a failing run (i) can cost far more than a passing one.

6. **The bandwidth leaves its rows when the temperature moves after calibration** (design review, RB-8). The model bench's drift check, which calibrates the model at one temperature end and moves its band and pump tables to the other, gives 6.82–7.65 MHz after warming and 14.21–15.02 MHz after cooling (section 4.1 of the datasheet). Cause: the pump copies the ring's current, so f_c keeps the temperature dependence of e, and the lock point moves within the band. A pump reference that follows the ring's gain holds it only with the trim fixed, because the gain count carries the calibration's temperature into the trim (doc/attempts/bandwidth_after_drift.md). Not yet fixed.
7. **A band calibrated cold can leave the control window when warmed.** At tt, N = 16, band 9 locks at 0.405 VDD at −40 °C and at 0.2995 VDD at 125 °C (model bench's drift check, row lock_through_drift), because the ring runs about 10% faster at the window's lower end when hot and the band search places the lock point at 0.40–0.50 VDD. A search that keeps a band only three counts under the target (threshold 61 of 64) kept every drift case at 0.326–0.698 VDD (model bench at commits 3c3d505 and 5b566bf), but the transistor loop at ss_hot then missed its hold bound (10.59 ps against 10 ps peak to peak, CI's run of commit 64e078e), so the margin was withdrawn. Not yet fixed (record of the lock held through a temperature move).
8. **Ring tails in triode at high current** (design review, RB-12). At ss, 0.665 V, 125 °C with R ×0.8 the input pair needed 0.57 V of V_GS at the full tail current, which left the tail 0.095 V against a V_DSAT of 0.233 V, so the ring's current rose only ×1.15 while the V-to-I's rose ×1.57, and the bands spanned 8.2–8.8% against a 7.3% step. Fix: an input pair of 40 fins and tails at 4/3 of a 72-fin bias diode (tail node 0.113 V against V_DSAT 0.223 V there), with the replica scaled to match. The same change lifts the gain at tt, where the tail had compressed slightly, so the V-to-I's pass devices and resistors run at four times the current, with the offset mirror degenerated by 49 mV, to lower the bias chain's noise at vctrl by 1.29× at tt (30.9 to 24.0 nV/√Hz at 10 MHz, 0.35 mW more). Random jitter at tt is 2.97 ps against 2.80 ps before (model bench at commit beea3eb; doc/attempts/crossings.md, attempt 7).
9. **The V-to-I's clamp conducts inside the window when hot.** With vlim at 0.8 VDD the clamp took 4.5% of itail and 43% of its slope at 0.7 VDD and 125 °C, where a band's gain fell to 1/1.8 of its cold value. With vlim at 0.95 VDD it takes 0.8% and 12–13%, and an lvt clamp input, better still, stopped the model bench's bias start-up deck at ff_cold (doc/attempts/bandwidth_after_drift.md, attempts 1 and 2). Not adopted yet, since no drift case locks high enough in the window to gain from it.
10. **The pfdcp bench at two crossings read no row.** At ss, 0.665 V, −40 °C with R and C ×1.2 its holdover deck stopped on "timestep too small", and at ff, 0.665 V, 125 °C its reference-loss run refused the loop model's parameter set from tests/cases, which is for 0.735 V (make crossings at commit 895f140). Fix: the holdover deck takes the charge tolerance of the lock and droop decks, since the monitor's flip after a deep droop was not stepped through, and the pick reads a parameter set made at the run's own conditions (make model-params). The pick had read the corner's set at every crossing, so slow_cold and slow_passives had used ss_hot's set without a word.
11. **The reference-loss droop at ss, 0.665 V, 125 °C with R and C ×0.8** was 37.6 mV against 30 mV. DN stayed on from the first fb edge after the last reference edge until the logic's detector dropped pump_en 14 ns later. Fix: the PFD stops DN once it has stayed high to fb's next rise (a slip) or, with ref low at both of fb's edges, to fb's fall, and mirrors both for UP. The droop there is 17.6 mV for a reference stopped low and 28.0 mV for one stopped high (pfdcp bench at commit 95bf451). The model's fb has a 50% duty, while the counter's fb does not at every ratio, so on transistors the half-period stop can cut a DN pulse in acquisition by up to the duty's difference, which the model does not show.
12. **Lock decks at ss and −40 °C find no operating point by source stepping** in about half of their runs once the PFD carries its stops. Fix: such a deck runs once more with gmin stepping first; no deck at the three corners needed it.
13. **The reversed pump trim bus is not caught** (make loop-reversed-trim). The loop bench at tt runs at trim 4, which reads the same bit-reversed (00100), so the patch changes nothing and the loop locks. It already ran at trim 4 in CI's run of commit a04bd9a. Fix: the run is made at ff_cold, whose trim 2 arrives as 8, and the loop bench rejects it there (charge ratio 1.601, charge_ok 0, locked 0; make loop-reversed-trim on commit ec98409 with the corner's change).
