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

No attempt is recorded yet.
