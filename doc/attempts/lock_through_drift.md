# Lock held through a temperature move

This record serves the project row lock_through_drift (no drift run may lose lock,
recalibrate or fail an assertion while the band and pump tables move between the
temperature ends over 1 ms). The model bench judges it at every corner with the drift check
of the datasheet, section 4.1.

## 1. Cause

The band search presets vctrl to 0.40 VDD and keeps the band whose count there lies under
the target, so a calibrated lock point lies between 0.40 VDD and one band step and one count
above it. The ring runs 8–14% faster at 0.40 VDD and 1–6% faster at 0.70 VDD from −40 to
125 °C at fixed control, while the V-to-I's current is set by resistors and is flat with
temperature. Warming therefore moves a lock point down by about 0.1 VDD. At the threshold
of 64 counts a part calibrated cold at N = 14 settled at 0.2061 V at tt, 0.1836 V at
ss_hot and 0.2194 V at ff_cold, under the window's lower end (0.210, 0.1995 and 0.2205 V),
and the model's window assertion failed for 9206, 43037 and 2222 cycles (CI's run of
commit 8d2698e).

## 2. Attempts

The table lists what was tried, the figures and the runs. The scratch runs used the RTL
and the model under Verilator on the parameter sets of CI's run of commit a04bd9a, without
new ring sweeps.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | a margin of two counts in the search (threshold 62 of 64) | at ff_cold a part calibrated cold at N = 14 keeps band 7 and settles at 0.299 VDD when warmed (2222 assertion failures) | scratch run of the logic and the model |
| 2 | a margin of three counts (threshold 61 of 64), adopted and then withdrawn | every drift case ends at 0.326–0.698 VDD and drift_failures is 0 at every corner. The lowest lock point after warming is 0.330, 0.334 and 0.326 VDD and the highest after cooling 0.698, 0.694 and 0.684 VDD at tt, ss_hot and ff_cold, so a cooled part ends 1.7 mV and 3.7 mV inside the window's top at tt and ss_hot. The lock points at calibration rose to 0.46–0.60 VDD, where the gain is lower, and the least bandwidth at ss_hot fell from 9.71 to 8.34 MHz. In CI the transistor loop at ss_hot (band 7 in place of 8) then missed the lock definition's hold over run (ii)'s last four comparisons, 10.59 ps peak to peak against 10 ps, so lock_transistors_every_corner failed and the margin was withdrawn | model bench at ff_cold (commit 3c3d505) and at tt and ss_hot (commit 5b566bf); CI's run of commit 64e078e |
| 3 | the preset raised with the threshold at 64, emulated by moving the preset level in the parameter sets (the trim rule not adapted, so trims and bandwidths of these runs carry no meaning) | 0.44 VDD fails at ff_cold, N = 14 (0.298 VDD). 0.45 and 0.46 VDD give 0.327–0.683 VDD, about 12 mV more margin at the top at ss_hot than attempt 2. Not built, because the preset circuit, the trim rule's ratio (1.404 to 1.315), the vco bench's band levels and every parameter set would follow | scratch run of the logic and the model |
| 4 | the span over continuous N from the band tables, worst case from cold to hot | threshold 64: 0.264–0.639 VDD; 62: 0.293–0.688 VDD; 61: 0.311 VDD to above 0.70 VDD; preset 0.45 VDD: 0.309–0.688 VDD. No threshold or preset leaves more than about 0.01 VDD at both ends, because the calibrated lock points spread over one band step and one count and a move shifts them by about 0.1 VDD | scratch script on the tables of the same runs |
| 5 | a V-to-I whose current falls with temperature at the window's lower end | not tried. A real margin at both ends needs the ring's drift with temperature reduced or finer band steps | none |

## 3. Status

The row stays unmet. Attempt 2 met it at every corner in the model, but it costs the
transistor loop its hold at ss_hot, a row of the specification, and was withdrawn (the
search's margin is a parameter of the band search, now 0). Attempt 4 shows why no
threshold or preset alone is enough: the window holds one band step, one count and the
temperature move with about 0.01 VDD to spare. What is left is to reduce the ring's speed-up
when hot at the window's lower end, or to re-centre the trim so that a margin does not lower
the bandwidth, with the transistor loop's hold checked at every corner.
