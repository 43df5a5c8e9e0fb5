# Crossings: missed rows

Two crossings missed rows (the crossings record, sections 2 and 5). At ss, 0.665 V and
125 °C with every R and C ×0.8 (slow_passives), the vco bench missed vco_band_overlap, the
model bench loop_bandwidth_min and lock_time, and the pfdcp bench ref_loss_droop; attempt 7
mended the first three and attempts 9 and 10 the droop (Status). At ss, 0.665 V and
−40 °C with every R and C ×1.2 (slow_cold), the pfdcp bench misses static_phase_error,
105.8 ps for seed 12 (pfdcp bench at commit a9e0f88), which stays in the pending list.

## Slow transistors against small passives

### 1. Cause

The crossings' runs after the bias chain's scaling give the figures below (vco bench,
run vco_slow_passives; model bench, run model_slow_passives). The ss_hot column is CI's
run of commit f16c9f5 at 125 °C, where R is ×1.2 and the same transistors carry two
thirds of the current.

| figure | slow_passives | ss_hot, 125 °C |
|---|---|---|
| span of a band over the window, codes 0 to 15 | 8.2 to 8.8% | 16.3 to 17.4% |
| largest step between codes (codes 14 and 15) | 7.29% | 7.37% |
| least overlap (codes 14 and 15) | 0.87% | 8.39% |
| code 15 at the window top, and with vctrl at VDD | 6.87, 6.98 GHz | 6.47, 6.71 GHz |
| least loop bandwidth, and its trim | 6.11 MHz (N = 20, trim 31) | 9.54 MHz (trim 18) |

Every current of the V-to-I is set by a resistor, so R ×0.8 raises the ring's current
by 1.25 against tt and 1.5 against ss_hot. At ss and 125 °C the ring's frequency then
rises only weakly with its current (e = d ln f / d ln I falls), at every code and not
only near the fastest: code 0 spans 8.8% at 3.0 to 3.3 GHz, far below the ring's
highest frequency. The earlier note named the ring's speed ceiling; the new runs show
that it is the stage's operating point at high current, not the frequency, that
flattens the curve. Each band's span falls to about the largest step of the bank, so
the overlap at the fast end nearly vanishes. The loop bandwidth by ratio follows
x·e·R/R_VI, and with e halved the pump trim would need about 3.2× of the base current
against the 2.44× that trim 31 gives.

### 2. Attempts

Each attempt changes the V-to-I in a scratch copy of the project at the commit named in
the table. The committed netlist stays as it is until an attempt meets every row at every
corner. The table lists what was tried, the figures and the runs.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | every V-to-I current ×0.85 (R_VI and R_0 ×1.176) | spans 10.8 to 11.1% at codes 12 to 15, overlap of codes 14 and 15 3.27%; not carried further, because f_c follows x·e·R/R_VI and R_VI ×1.176 takes back most of the gain in e (about +9% by arithmetic, 6.1 to about 6.6 MHz) | the vco bench's deck of codes 15 to 12 at slow_passives, rerun alone with the changed V-to-I (commit 4aaee4d) |
| 2 | the offset current I_0 ×0.67 (R_0 ×1.5, R_VI kept), so the ring runs at a lower current and each band's current spans a larger ratio | at slow_passives, vco bench: every row met, overlap 5.13%, f_lo 2.85 GHz, f_hi 6.78 GHz; model bench: bandwidth 8.32 to 10.16 MHz (trims 30 and 31), lock within 2.49 to 2.51 µs, no assertion, but the bench exits 1 because the jitter budget's fit of the pump's noise misses its check at 10 MHz by 10.4% (limit 10%, 5.6% with today's R_0), so its rows read "not measured". At the corners: vco bench at every corner, every row met at both temperature ends (least overlap 15.5% at ss_hot 125 °C, least f_hi 6.31 GHz there, f_lo at most 2.42 GHz); model bench at tt, every row met, but the bandwidth falls to 8.34 to 8.73 MHz (trim 4, from 9.80 to 10.05 at trim 8) and random jitter rises to 3.65 ps (from 2.82); at ff_cold every row met (8.43 to 8.64 MHz, trim 2, 3.11 ps); at ss_hot the jitter budget's fit fails as at slow_passives, so no row can be read. Not adopted: the rows at ss_hot cannot be shown, and the jitter row at tt keeps 0.35 ps of margin | signoff sim vco and model at slow_passives, and at tt, ss_hot and ff_cold (commit 4aaee4d with R_0 ×1.5) |

### 3. The tails against their saturation voltage

A DC deck of the V-to-I, the replica bias and one stage, at slow_passives with vctrl at
0.7 VDD, gives the figures below. The stage is read switched (one input at VDD, the other
at vbp), as it is for most of a cycle, and balanced (both inputs at 0.5 V). The deck was
run outside the project, on the committed netlists and on two of the attempts below.

| netlist | itail | tail node, switched | V_DSAT | stage current over k·itail | tail node, balanced |
|---|---|---|---|---|---|
| committed (k = 1.5) | 559.4 µA | 0.095 V | 0.233 V | 0.561 | 0.112 V |
| attempt 6 (k = 4/3) | 566.5 µA | 0.113 V | 0.223 V | 0.655 | 0.136 V |
| attempt 5 (k = 1) | 596.0 µA | 0.153 V | 0.163 V | 0.877 | 0.188 V |

Across the window the committed ring's current rises ×1.152 while the V-to-I's rises
×1.567. One input device carries the whole tail current for most of a cycle, so the tail's
drain sits at VDD less that device's V_GS (0.57 V for the 32-fin slvt pair at 0.47 mA).
More tail fins lower V_DSAT, but the node falls about as much (192 fins: V_DSAT 0.183 V,
node 0.075 V), and another tail flavour moves vbn, not V_DSAT. Only a lower V_GS on the
input pair, with a lower mirror ratio, opens the gap. Measured against the V-to-I's current,
e is the ring's own (0.6–0.75) times how far the ring's current follows itail, and that
factor averages 0.28 at slow_passives against 0.64 at tt. The bank's step is a capacitance
ratio and does not move with the current, so the overlap is set by that factor where the
tail has least headroom. The tail compresses a little at tt too (0.77 at the lock point),
which holds tt's K_VCO, and with it the share of the V-to-I's noise that reaches the ring,
down. Every variant that reaches 8 MHz at slow_passives within trim 31 also raises tt's
gain by 1.13–1.44 times.

### 4. Attempts at the tails

Each attempt changes the ring stage and the replica bias, with the V-to-I as committed, on
its own line of history, kept in the repository's history but not in the product. The
table lists what was tried, the figures and the runs (slow_passives is `--corner ss_hot
--at rscale=0.8 --at cscale=0.8 --at temp=125`).

| attempt | what was tried | figure | run |
|---|---|---|---|
| 3 | tail of 192 fins, bias diode of 128, input pair of 48 fins at 21 nm, replica scaled | overlap 11.31%, but f_lo 3.898 GHz misses its row (3.5) and f_hi is 9.69 GHz; the model bench found bandwidths for three of four divide ratios (the ring no longer reaches 3.5 GHz) | vco and model benches at slow_passives, commit 98c36ae |
| 4 | tail of 144 fins at 4/3 of a 108-fin diode, input pair of 48 fins at 42 nm, replica scaled | overlap 9.58%, f_lo 3.317 GHz, f_hi 7.950 GHz, then the vco bench stopped in its divider-limit deck (no operating point at the ring's levels, a deck without the ring); model bench: loop_bandwidth_max missed, 13.44 MHz (N = 14, band 0, trim 19) | vco and model benches at slow_passives, commit 0bef2b8 |
| 5 | tails equal to a 192-fin diode (k = 1), input pair of 64 fins | every vco row met at slow_passives (overlap 19.93%, f_lo 2.962 GHz, f_hi 7.695 GHz); model bench at tt: random jitter 3.92 ps against 2.80 ps (ring 1.94, bias chain 3.12, pump 0.90, R 1.02 ps), K_VCO at N = 16 5.20 GHz/V against 3.72, bandwidth 8.63–8.80 MHz at trim 2 | vco bench at slow_passives, model bench at tt, commit 136b9c1 |
| 6 | tails of 96 fins at 4/3 of a 72-fin diode, input pair of 40 fins, replica scaled | at slow_passives every vco row met (overlap 5.73%, spans 13.2–14.2% against a 7.17% step, f_lo 3.118 GHz, f_hi 7.331 GHz) and every model row met (9.76–11.38 MHz at trim 27, 61.3°, 2.61 µs, 2.22 ps); the vco bench met every row at every corner and both temperature ends (least overlap 15.92, 14.80, 15.93% at tt, ss_hot, ff_cold); model bench at tt met with random jitter 3.15 ps against 2.80 ps (8.90–9.61 MHz, 2.92 µs, K_VCO 4.73 GHz/V), at ff_cold met (8.77–8.92 MHz, 2.87 ps); pfdcp at ss_hot met (spur −45.77 dBc, static phase error 84.9 ps); the model bench at ss_hot stopped on the jitter budget's fit of the pump's noise (−10.04% at 10 MHz, limit 10%; CI's run of today's design reads −9.87% there), so no ss_hot model row could be read. Not adopted: tt's jitter margin falls from 1.20 to 0.85 ps, and the ss_hot model rows are not shown | vco bench at slow_passives and every corner, model bench at slow_passives, tt, ff_cold and ss_hot, pfdcp bench at ss_hot, commit 4afd633 |
| 7 | attempt 6 with the V-to-I's pass devices, R_VI and R_0 at four times the current and its offset mirror degenerated by 49 mV (the bias chain's noise at vctrl 1.29× lower at tt, itail within 0.75% of before at every corner), and the jitter budget's pump noise fitted over the band as 1/f plus white with a pole (the replica loop rolls part of the white off at 0.2–0.3 GHz at ss_hot, so the former two-point form under-read it by about 10%) | at slow_passives every vco row met (overlap 5.80%, f_lo 3.114 GHz, f_hi 7.329 GHz, divider margin 69.4%) and every model row met (9.58–11.36 MHz, 61.2°, 2.633 µs, 2.21 ps); model bench at tt 9.04–9.61 MHz, 63.7°, 2.909 µs, 2.97 ps; at ss_hot 9.71–10.13 MHz, 61.9°, 2.925 µs, 3.28 ps; at ff_cold 8.79–8.93 MHz, 61.5°, 2.481 µs, 2.40 ps; vco bench at tt met (lag 0.260°, power 2.47 mW against 2.12 mW); pfdcp at ss_hot met (static phase error 81.8 ps, spur −45.99 dBc) | vco and model benches at slow_passives and tt, model bench at ss_hot and ff_cold, pfdcp bench at ss_hot, commits beea3eb and be0ef5f |

## Slow and cold: static phase error

### 1. Figures

The pfdcp bench at slow_cold (run pfdcp_slow_cold, before the PFD's stops and on ss_hot's
parameter set) gave a static phase error of +113.1 ps for seed 12 against the row's 100 ps;
with the stops and the crossing's own set it is 105.8 ps (section "Reference loss and the
pfdcp bench at the crossings"). In that run the other fifteen seeds lay between −75.2 and
+50.5 ps, and the spur (−53.8 dBc), pump window (3.86%) and monitor trips were met. At
this crossing ten of the sixteen run A decks and six of the run B decks stopped on
"timestep too small" at a 20 ps step and ran again at 10 ps.

### 2. Cause

The charge per comparison of seed 12 (run A) moves by 2.55 fC from fb 100 ps early to
fb on time, and by only 1.50 fC from there to fb 100 ps late, where I_CP × 100 ps is
3.3 fC. At ss and −40 °C the UP source delivers about half its current in the added
part of a short pulse, so the charge that mismatch leaves in the reset pulse takes a
larger offset to cancel. Seed 12 was one of the decks that ran at 20 ps. Rerun alone at
10 ps, its run A zero moves from +103.1 to +95.8 ps, so the bench's step also carries
about 7 ps of this figure. No mend was tried. A longer reset pulse would give the UP
source time to settle but adds mismatch charge at ss_hot, where the row holds 88.6 ps.

## Reference loss and the pfdcp bench at the crossings

### 1. Causes

Three pfdcp items stood open after attempt 7 (make crossings at commit 895f140).

- At slow_cold the holdover deck stopped on "timestep too small" at 8.3 ns. At ss and
  −40 °C DN's current across R pulls vctrl down to 0.121 V while C1 holds 0.296 V, under
  the monitor's low trip, and vctrl comes back through the trip within 0.9 ns. The deck
  had the default charge tolerance (1e-14 C), so the step was not cut for the
  comparator's flip, and the trapezoidal integrator rang on its output until the step
  collapsed. ngspice named rst_n only as the last node it tried.
- At fast_hot_low the bench refused the loop model's parameter set, which was made for
  0.735 V. The pick read the corner's own set at every crossing and checked only the
  supply, so slow_cold and slow_passives had silently used ss_hot's set (125 °C, R and C
  ×1.2). The droop of 37.6 mV at slow_passives was judged at trim 18 and 0.311 V, where the
  logic's own pick there is band 4, trim 26 and 0.367 V.
- At slow_passives DN ran from the first fb edge after the last reference edge until
  pump_en fell on the third fb edge (14 ns), with vctrl near ground for about 10 ns at
  R ×0.8, about 400 fC into the filter.

### 2. Attempts

The table lists what was tried, the figures and the runs. The droop is the larger of a
reference stopped low and one stopped high from commit 95bf451 on.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 8 | the holdover deck at a charge tolerance of 1e-16 C, as the lock and droop decks | slow_cold runs. At the three corners C1's settled level moves by at most 0.6 µV and the drift by at most 0.02 mV (tt −1.826 to −1.828 mV) | holdover decks of CI's run of commit 8d2698e, with and without the tolerance |
| 9 | a parameter set measured at each crossing's own conditions (make model-params), read by the pick, and a slip stop in the PFD: DN still high at fb's next rise turns the DN drivers off until the next reset, mirrored for UP | slow_passives 28.0 mV on its own set (reference stopped low) | pfdcp bench at slow_passives, commit 2dee2bd |
| 10 | a half-period stop beside the slip stop: DN still high when fb falls, with ref low at both of fb's edges, turns DN off at that fall, mirrored for UP | slow_passives 17.6 mV for a reference stopped low and 28.0 mV for one stopped high (the slip stop then acts at fb's next rise). At ff_cold 6.7 mV stopped low and 12.2 mV stopped high; stopped low 4.8 mV at tt, 5.1 mV at ss_hot, 3.3 mV at slow_cold and 9.2 mV at fast_hot_low | pfdcp bench at commits a9e0f88 and 95bf451 |

With the stops a lock deck at ss and −40 °C finds no operating point by source stepping
in about half of its runs, and the bench runs such a deck once more with gmin stepping
first (commit 6cc0f4b). The stops lengthen the PFD's reset pulse from 112.2 to 117.1 ps at
tt, 157.3 to 164.3 ps at ss_hot and 83.3 to 86.6 ps at ff_cold, and the model carries both
stops (commit b58ee6f). With the crossing's own set slow_cold's static phase error is
105.8 ps for seed 12 against the row's 100 ps (pfdcp bench at commit a9e0f88), with no
attempt at it yet.

## Status

Attempt 7 is adopted for the bands and attempts 8 to 10 for the reference loss. At
slow_passives every vco and model row of the specification is met (overlap 5.80%,
9.58–11.36 MHz, lock 2.633 µs, make crossings at commit 895f140) and the droop is 28.0 mV
against 30 mV (pfdcp bench at commit 95bf451). slow_cold and fast_hot_low now read every
pfdcp row. slow_cold misses static_phase_error at 105.8 ps. The crossings as a whole were
not run again on the merged design, and the drift rows miss at every crossing as at the
corners (record of the bandwidth after a temperature move).
