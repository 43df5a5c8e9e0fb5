# Bandwidth after a temperature move

This record serves three rows: bandwidth_after_drift_min (8 MHz), bandwidth_after_drift_max
(12 MHz) and phase_margin_after_drift (55°). The model bench judges them at every corner
(datasheet, section 4.1): the logic calibrates the model at −40 °C or at 125 °C, the band
and pump tables then move to the other end with the band and trim held, and the bandwidth
and margin come from the ring's gain and the pump's current measured on transistors at the
new lock point.

## 1. Figures of the design as built

The table gives the figures of the model bench at each corner with the drift check (runs
at commit 317a97c, before the check measured the window's lower end: tt, ss_hot and
ff_cold). The ratios are those of the four divide ratios, after the move against before it.

| corner | direction | f_c at calibration | f_c after the move | ring's gain | pump's current | least margin |
|---|---|---|---|---|---|---|
| tt | −40 → 125 °C | 9.26–9.70 MHz | 6.82–7.65 MHz | 0.80–0.87 | 0.88–0.91 | 64.6° |
| tt | 125 → −40 °C | 9.49–10.01 MHz | 14.21–14.50 MHz | 1.37–1.45 | 1.05–1.08 | 58.9° |
| ss_hot | −40 → 125 °C | 10.03–10.22 MHz | 7.39–7.62 MHz | 0.80–0.83 | 0.89–0.92 | 65.1° |
| ss_hot | 125 → −40 °C | 9.60–10.28 MHz | 14.22–14.76 MHz | 1.36–1.47 | 1.04–1.08 | 54.7° |
| ff_cold | −40 → 125 °C | 9.32–9.53 MHz | 7.01–7.40 MHz | 0.82–0.85 | 0.89–0.91 | 60.0° |
| ff_cold | 125 → −40 °C | 9.76–10.91 MHz | 14.44–15.02 MHz | 1.27–1.44 | 1.05–1.11 | 59.8° |

## 2. Cause

The pump copies the ring's current, so f_c follows x·e·R/R_VI and keeps the temperature
dependence of e = d ln f / d ln I. The ring runs faster when hot at low current (at fixed
control, +10% at the window's lower end and +7% at the preset from −40 to 125 °C) and at
the same speed at the top of the window (vco bench tables at every corner, CI's run of
commit 87ecbae), so the hot curves are flatter. The two directions differ because the band
search places the lock point just above the 0.40 VDD preset at the calibrating end. A part
calibrated cold locks near the preset when cold and well below it when hot, where the hot
curve is still steep. A part calibrated hot locks near the preset when hot, where the hot
curve is flat, and high in the window when cold, where the cold curve is steep. Against a copy of the ring's
current, the pump needs a factor that rises by about 1.3 to 1.55 from −40 to 125 °C to hold
8–12 MHz both ways at every corner (from the table, taking f_c in proportion to the pump's
current). A factor proportional to absolute temperature (×1.71) overshoots: a part
calibrated cold at tt would reach about 13.1 MHz when warmed.

## 3. Attempts

Each attempt changes the V-to-I in a copy of the project on its own line of history, kept
in the repository's history but not in the product. The scratch decks of attempt 3 measured
the lock points, the ring's gain there (a ±10 mV step, iterated to within 3 mV of N × f_ref)
and the pump's current at a fixed trim, from the bands the search picks on the vco tables of
CI's run of commit 87ecbae. They agree with the model bench's f_c within 1–4% at the three
corners. The table lists what was tried, the figures and the runs.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | the V-to-I's clamp knee above the window (vlim 0.90 VDD, lvt clamp input), because at 125 °C the clamp took 43% of the current's slope at 0.7 VDD, where a band's gain then fell to 1/1.8 of its cold value | the clamp takes 7% of the slope there, and the gain at the window's top falls to 1/1.55 of its cold value. The model bench at ff_cold stopped in its bias start-up deck ("timestep too small" at en). Below 0.6 VDD, where every drift case locks, nothing moves | vco bench at tt, model bench at ss_hot and ff_cold, commit ee2045a |
| 2 | vlim 0.95 VDD with the matched slvt clamp pair | the clamp takes 0.8% of the current and 12–13% of the slope at 0.7 VDD and 125 °C. Every model row met at every corner (tt 9.23–10.04 MHz, 63.5°, 2.89 µs, 2.85 ps; ss_hot 9.25–9.71 MHz, 62.6°, 2.84 µs, 3.25 ps; ff_cold 9.29–9.49 MHz, 61.7°, 2.48 µs, 2.47 ps), the vco bench at tt (divider_at_rail 113.0%) and the pfdcp bench at tt and ss_hot (static phase error 83.7 ps). The drift at the lock points is unchanged, so the rows stay unmet. Not adopted on its own | vco bench at tt, model bench at every corner, pfdcp bench at tt and ss_hot, commit 333dc42 |
| 3 | a pump reference that follows the ring's gain (attempt 2 plus copies of g1 in slvt, 31 fins, lvt, 31 fins, and rvt, 294 fins, the last two in weak inversion, and of g0, 10 fins), so that I_CP·K/f varies 3–9% over the lock points at one temperature and is flat from −40 to 125 °C | with the trim set from the measured gain, as today, the model bench at ss_hot misses loop_bandwidth_max (12.92–13.32 MHz), because the gain count then carries the ring's temperature into the trim (ln(f(0.7 VDD)/f(0.4 VDD)) is 1.64–1.67 times larger cold than hot). With the trim held at code 8 (the rule's output replaced by a constant in the copy): tt 9.98–10.35 MHz, 63.2°, 2.89 µs, 2.78 ps; ss_hot 8.87–9.15 MHz, 63.3°, 2.87 µs, 3.27 ps; ff_cold 10.47–10.91 MHz, 61.7°, 2.48 µs, 2.34 ps; pfdcp rows met at tt and ss_hot (spur −55.3 dBc, static phase error 58.9 ps); vco rows met at tt. By the scratch decks the drift then stays within 0.993–1.015 of the calibrated f_c in both directions at every corner, with 61.7–63.6° of margin. The model bench's drift check was not run on it, nor the loop and logic benches. Not adopted: it needs the trim fixed, which gives up the measured trim of the review of the first loop (RL-5), and the rvt copy's current rests on the difference of two flavours' thresholds in weak inversion, which the kit's corners move together, so an independent shift of one flavour would move f_c directly | model bench at every corner, pfdcp bench at tt and ss_hot, vco bench at tt, commit e2441f6, in copies with the trim held |
| 4 | the pump's temperature factor from matched devices of one flavour each: the vctrl/R_VI copy times a weak-inversion Widlar current over a fraction of I_0, through a translinear loop of four rvt devices, with the trim held at code 8 (a scratch copy of the V-to-I and the logic) | the factor rises 1.50–1.56 times from −40 to 125 °C at every corner, and a shift of one whole flavour moves the pump by 2.7% at most, against 6–21% for attempt 3's rvt copy at ±20 mV. Model bench at tt: 10.21–10.41 MHz, 63.2°, 2.78 ps, and after the moves 10.26–10.57 MHz, 63.05°, no failure; at ff_cold every row met, 10.91–11.30 MHz after the moves, no failure. At ss_hot the bench stopped on the jitter budget's two-point pump-noise fit (the reference's noise is 17 times today's at 10 MHz), so no row was read. A single device shifted by 20 mV moves the pump by −60% to +136%, its start-up takes 53 ns at tt against 34 ns, and the vco, pfdcp and loop benches were not run. Not adopted | model bench at tt, ff_cold and ss_hot in copies of commit e671ff7 with explore/pump_tempco/vco_vi_sameflavour.sp and the trim held (tag attempts/drift-pump-same-flavour) |

## 4. Status

The rows stay unmet with the figures of section 1. Attempt 3 shows that a pump which
follows the ring's gain through temperature holds the bandwidth, once the trim is fixed.
Attempt 4 removes the dependence on two flavours' thresholds but puts every device of
the factor in weak inversion, where a single device's mismatch moves the pump by tens of
percent, and its noise is too high at ss_hot. What is still open is a factor with devices
large enough for its mismatch and noise, and the logic's trim held at a register value with
the gain count kept as a check.
