# Junction areas

## 1 Rule

Every transistor of every leaf netlist carries its source and drain junction areas and perimeters (`asej`, `adej`, `psej`, `pdej`). The ASAP7 model cards add no junction capacitance without them, and the schematics are simulated with junction areas. All values follow from the fin count by one rule, and they were written into the netlists by `tools/junction_areas.py`, which is rerun whenever a fin count or a stack changes (`--check` reports a stale file).

The rule rests on the following drawn dimensions of the PDK.

| dimension | value | where it is drawn |
|---|---|---|
| fin pitch | 27 nm | standard-cell netlists (W = nfin x 27 nm), `fpitch` of the model cards |
| gate pitch | 54 nm | gate positions in the standard-cell netlists |
| drawn gate length | 20 nm | standard-cell netlists (L = 20 nm) |
| source or drain length | 34 nm | gate pitch less gate length |

A source or drain region of an nfin device is W = nfin x 27 nm wide and L_sd = 34 nm long. Its area and perimeter are given by the following formulas.

| region | area per device | perimeter per device |
|---|---|---|
| end region (gate on one side, diffusion break on the other) | W x L_sd | W + 2 L_sd |
| shared region (between two gates of a stack) | W x L_sd / 2 | L_sd |

A net is one shared region when it is an inner net of the subcircuit (not a port) and joins the source or drain of exactly two transistors of the same type and no other source or drain, as the inner node of a NAND or NOR stack does. Every other net is an end region for each device on it. The gate edge is never counted in the perimeter. Parallel units (the pump's legs, the bank's fingers) are not merged, so their diffusion is counted in full. Long-gate devices (l = 42 nm and 84 nm) use the same L_sd, because the diffusion between two gates does not grow with the gate.

## 2 Capacitance

The model cards set no junction parameters, so the BSIM-CMG defaults apply: 0.5 fF/µm² of area and 0.5 fF/µm of perimeter at zero bias. The perimeter dominates, and an unshared one-fin region adds about 0.05 fF.

## 3 Example

A 10-fin drain at an end region gets adej = 10 x 27 nm x 34 nm = 9.18e-15 m² and pdej = 270 nm + 68 nm = 0.338 µm. Driven through 10 kΩ by an ideal step (nmos_lvt, l = 21 nm, gate and source at 0 V, tt, 25 °C), its 50% delay is 0.78 ps without areas and 1.92 ps with them, so the areas take effect.
