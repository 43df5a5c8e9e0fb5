# liftring datasheet

4 GHz integer-N charge-pump ring PLL, ASAP7 0.7 V FinFET, pre-layout (schematic) on the
kit's predictive BSIM-CMG models. Every figure is marked with its source: **bench** (a block
bench on transistors), **loop** (a closed-loop run), **model** (the loop model, not built
yet) or **estimate**; and names the run that made it.

## Operating conditions

| item | value |
|---|---|
| reference | 250 MHz |
| divide ratio N | 14, 16, 18, 20 (N = 2M, M = 7..10) |
| output | 3.5–5.0 GHz; checked runs at N = 16, 4.0 GHz |
| supply | 0.70 V ± 5% |
| temperature | −40 to 125 °C |
| corners | tt (0.70 V, 25 °C, R and C nominal); ss_hot (0.665 V, 125 °C, R and C ×1.2); ff_cold (0.735 V, −40 °C, R and C ×0.8) |
| passives | ideal R and C with ±20% spread (ASAP7 has none); each local net 0.15 fF |
| control window | 0.30–0.70 VDD; preset 0.40 VDD |

## Changes from the original design, and why

The original is the firm-IP charge-pump ring PLL of the thesis "Analog/Mixed-Signal IP
Design Flow for SoC Applications" (2003): 0.18 µm bulk CMOS at 1.8 V, a 250 MHz-class
output, a differential VCO whose control steered its loads directly, a tristate PFD, a
switch-in-source pump and a second-order passive filter.

| change | why |
|---|---|
| supply 1.8 V → 0.7 V | the target process: ASAP7 FinFETs run at 0.7 V |
| 0.18 µm bulk → ASAP7 FinFET (BSIM-CMG) | the target process; widths come in whole fins |
| transmission-gate / load-steered delay cell → differential pair with symmetric loads and replica bias | at 0.7 V the loads leave under 0.2 V of control range; symmetric loads keep the delay linear in the tail current and reject supply and common-mode noise, and the replica sets the loads' bias |
| control through a V-to-I converter, the pump copying the ring's tail current | bandwidth by ratio: f_c ≈ x·e·(R/R_VI)·b/(b+1)·f_ref/2π, in which the current, band, N, process, supply and passive spread cancel; steering the loads directly left the loop gain following R·C, ±44% |
| one range → 4-bit switched MOS capacitor bank with band search | one ring cannot cover 3.5–5.0 GHz over corners within a 0.28 V control window; the bank spans 3:1 at tt so every corner covers the range (design review DR-1) |
| output centre 250 MHz → 3.5–5.0 GHz by N = 14..20 | the network-on-chip clock of a switch ASIC |
| divider → TSPC ÷2 and a static ÷7..10 counter | speed: the divider must count to 1.1 × the fastest band's top at every corner (DR-2); the counter loads a new ratio only at terminal count and starts itself from any state (DR-7) |
| window monitor thresholds at 0.2 and 0.8 VDD | outside the control window by more than three sigma of the comparators' offset, so a valid lock near a window end is not rejected (second review, case 3) |
| added: pump trim per band, control-window monitor, preset hold, lock and loss-of-lock detection, registers | calibration and status that a user of clocking IP expects; the preset settles C1 before the band search (DR-8) |

## Figures

FIGURES_TABLE
