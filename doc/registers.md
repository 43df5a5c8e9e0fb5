# liftring control logic and registers

The control logic (rtl/, top liftring_ctrl) runs on the 250 MHz reference. It starts the
loop, picks the band, sets the pump trim from the gain it measures, watches lock and the
control window, and holds the registers. Only fb's edge counters and the lost-reference
detector run in the fb domain.

## 1. Ports

The logic's ports are listed in the liftring datasheet, section 2.2. The analog controls
are driven from flops.

## 2. Register map

Every register is eight bits wide. Addresses 0xA to 0xF read as zero.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x0 | N | RW | 16 | [4:0] divide ratio: 14, 16, 18 or 20 |
| 0x1 | CTRL | RW | 0x00 | [0] auto_recal, [1] band_override, [2] trim_override |
| 0x2 | BAND_OVR | RW | 8 | [3:0] band used while band_override = 1 |
| 0x3 | TRIM_OVR | RW | 8 | [4:0] trim used while trim_override = 1 |
| 0x4 | STATUS | R, W1C | 0x20 | [0] lock, [1] lol (W1C), [2] cal_done, [3] cal_fail, [4] error (W1C), [5] busy, [6] ref_loss (W1C) |
| 0x5 | BAND | RO | 8 | [3:0] band in use |
| 0x6 | TRIM | RO | 8 | [4:0] trim in use |
| 0x7 | GAIN | RO | 0 | [5:0] 8 + trim given by the gain rule, before clamping to 0..31; 0 after a failed measurement |
| 0x8 | COUNT_LO | RO | 0 | fb rising edges in the 128-cycle window at 0.40 VDD |
| 0x9 | COUNT_HI | RO | 0 | fb rising edges in the 128-cycle window at 0.70 VDD |

The registers leave reset with rst_n itself, and the rest of the logic two reference
cycles later, so a write in the first bus access after the release is kept. A write of any other value to N, or a write to a read-only or unused
address, is rejected. The register keeps its value, pslverr is asserted in the access phase and
STATUS.error is set. STATUS.lol, STATUS.error and STATUS.ref_loss are sticky, and a new
event in the same cycle wins over the clear. STATUS reads 0x20 from reset, because the
sequencer is busy from the release of reset until the loop closes.

A new calibration is started only by a write that changes what the loop runs with: an
accepted write of a different N, a change of either override enable, or a new value for an
override that is enabled. A rejected write, or a write of the value already held, changes
nothing. With auto_recal = 1, a loss of lock also starts a new calibration. A request that
arrives while the band search or the gain count runs stops both, and the sequence starts
again from the bias settle, so the result never mixes two calibrations.

## 3. Calibration sequence

The sequence below runs from the release of reset and after every request for a new
calibration. Cycles are reference periods of 4 ns.

| step | hold | hsel | pump_en | cycles | what is done |
|---|---|---|---|---|---|
| reset release | 1 | 0 | 0 | 2 | reset synchroniser |
| bias settle | 1 | 0 | 0 | 32 | ring and pump bias start (1.3–4.3 ns and 20–25 ns measured); band 8 |
| band search | 1 | 0 | 0 | 4 × 38 | per bit: trial code, 6 cycles settle (4 plus the sampler's 2), fb edges counted over 32 cycles |
| gain, high | 1 | 1 | 0 | 18 + 128 | picked band at 0.70 VDD, after 16 cycles for the preset's step and the sampler's 2 |
| gain, low | 1 | 0 | 0 | 18 + 128 | the same count back at 0.40 VDD |
| trim | 1 | 0 | 0 | 9 | check and division |
| closed | 0 | 0 | 1 | to lock | pump_en on ref's falling edge, lock after 128 clean cycles (section 5) |

The loop is closed about 490 cycles (1.96 µs) after the release of reset. The high
level is counted first, so the loop closes from the 0.40 VDD preset with C1 settled back
there.

The band search keeps a bit while the count stays below 64, which is twice the window
because both fb edges are counted. One count is 1.6% of the frequency, against a smallest
band step of 3.7%. Code 0 is never counted in the search, so a correct band 0 is never
failed.

A count reads one of the two integers next to its mean, 64 · f_trial / (N · f_ref), and
fb's phase at the start of the window decides which. A trial band whose frequency at
0.40 VDD lies less than one count below the target can therefore be kept by one search and
dropped by another, and the second search then ends one band lower. Every other trial is
decided alike by every search, because a band step is larger than one count. The phase at
the window start follows from the whole history since the ring started (the phase of the
reset release against ref, the filter's charge at the release, and a new calibration that
leaves the ring running), so neither pick is the wrong one, and the two picks are accepted
as equal. The band below needs at most one step and one count above the held point to
reach the target. In the model's parameter sets that takes at most 0.597 VDD at tt, 0.681
VDD at ss_hot and 0.564 VDD at ff_cold (band 14 in each), inside the control window.

The model's parameter sets hold two such boundaries, listed in the table below from the
logic bench at commit 6295e2d (cases restart_n20_at_37_tt and reset_in_search_n16_ff_cold,
and the cold starts).

| set | N | trial band | mean count | below 64 | picks | lock point | lock |
|---|---|---|---|---|---|---|---|
| tt | 20 | 12 | 63.20 | 0.80 (1.25%) | 12 or 11 | 0.419 or 0.531 VDD | 2.483 µs, and 2.484 µs after the write |
| ff_cold | 16 | 9 | 63.79 | 0.21 (0.33%) | 9 or 8 | 0.403 or 0.475 VDD | 2.479 µs for both |

Both picks lock within the 3 µs of the lock-time row, with the trim that the gain rule
gives for the band picked. The nearest trial to a third boundary is band 6 at tt for
N = 14, 0.10 count above 64, which every search drops. The settling of the preset after a
restart moves a count by much less than one. With N written 333 cycles after the release,
as the preset steps back from 0.70 VDD, vctrl sat 0.4 mV above its settled level at the
second trial, 0.03 count (a traced logic-bench run at commit ff5839c).

While the loop is closed, vmon is synchronised to ref and acted on only after 32
consecutive cycles at one window end. In a middle band the band then moves one code toward
that end (down for vmon_lo), the gain is measured again and the loop is closed again. A
normal acquisition pulse past a window end is shorter and moves nothing.

Calibration fails (cal_fail = 1, hold = 1, pump_en = 0, no lock) in these cases:
- band 0 with vmon_lo, or band 15 with vmon_hi, held for 32 cycles;
- a count at 0.70 VDD not above the count at 0.40 VDD (fb stopped, or a preset that does
  not move);
- no lock at the end of a 2048-cycle (8.2 µs) time-out, which starts with the calibration
  and is cleared only by a lock held for 1024 cycles, so brief locks on a slipping loop do
  not hold it off;
- a third loss of lock within one calibration (section 5).

The logic stays there until a new calibration is requested or reset is asserted.

## 4. Pump trim from the measured gain

The loop's unity-gain frequency follows from the loop equation with the pump copying the
ring's tail current:

    f_c = ((8 + trim)/16) · x_0 · e · (R/R_VI) · b/(b + 1) · f_ref/2π

The constants are listed below. x_0, R/R_VI and b are ratios of like parts, so process,
supply and the spread of R and C cancel, and only e = d ln f / d ln I is left to move.

| symbol | value | source |
|---|---|---|
| x_0 | 0.25 | pump copy of the V-to-I's current at trim 8 (itail_cp = I/4) |
| R/R_VI | 7.3 kΩ / 3.69 kΩ = 1.98 | filter resistor over the V-to-I resistor |
| b | 35 | C1/C2 |
| f_ref/2π | 39.8 MHz | the 250 MHz reference |

This gives f_c = 1.197 · (8 + trim) · e MHz, in which e is the gain at the lock point.

The gain e is measured in the picked band with the preset at its two levels. The V-to-I
gives I in proportion to vctrl + a · VDD, with a = 0.5 · R_VI/R_0 = 0.343, so the levels 0.40
and 0.70 VDD give the current ratio (0.70 + a)/(0.40 + a) = 1.404 at every corner, and

    e = ln(c_hi/c_lo) / ln 1.404

This is the gain averaged over the preset span. The lock point lies low in that span
(0.40–0.50 VDD in the model's tt, ss_hot and ff_cold parameter sets), because the band
search keeps the highest band whose frequency at 0.40 VDD is below the target. The gain
falls as the current rises, since the symmetric load's swing grows with it, so the gain at
the lock point is higher than the span average, by a factor of 1.06 to 1.26 over the
twelve cold starts of the logic bench (every N at each set). The rule therefore sets the
span-average loop to 8.5 MHz, (8 + trim) · e = 7.10, which places f_c near 10 MHz, in the
middle of the 8–12 MHz rows.

With ln x ≈ 2(x − 1)/(x + 1), which reads under 0.6% low for e up to 0.8, the rule is

    8 + trim = 7.10 · ln 1.404 / ln(c_hi/c_lo) = 1.205 · (L_hi + L_lo)/(L_hi − L_lo)

It is evaluated as 308/256 · (L_hi + L_lo)/(L_hi − L_lo) by a restoring divider, rounded
to the nearest code and clamped to 0..31. Over e = 0.26 (ss_hot, 125 °C) to 0.64
(ff_cold, −40 °C) the trim runs from 19 down to 3.

Each L is a triangular-weighted count of both fb edges. The running edge count is
subtracted over the first 64 cycles of a 128-cycle window and added over the second 64,
which averages 64 overlapping windows of 64 cycles. A single window's quantisation of one
edge is 7% of e at e = 0.26. The weighted count brings the error of the rule, trim
rounding included, to at most 4.5% of f_c for e from 0.22 to 0.64 against exact
stimulus (logic bench, case trim_rule). The worst cases are fb within 0.5% of ref, where
the overlapping windows no longer average.

With trim_override = 1 the measured trim is replaced by TRIM_OVR. The measurement still
runs and GAIN, COUNT_LO and COUNT_HI still report it.

## 5. Lock and loss of lock

The lock detector is off while hold = 1, and so after any new calibration. Once the loop
is closed it acquires. Lock is asserted after 128 consecutive cycles with exactly one fb
rising edge each and neither vmon flag set. From lock, one cycle with any other count, or
vctrl at a window end for 32 cycles, clears lock and gives a one-cycle loss-of-lock event.
A loss of lock is never reported from acquisition, so the frequency error left when the
preset is released at a cold start raises no flag.

The event sets STATUS.lol (lol_irq). The first loss within one calibration starts a new
calibration only with auto_recal = 1, the second starts a band search and the third sets
cal_fail. The count is cleared by a calibration requested by a write, and by a lock held
for 1024 cycles.

A loop that cannot reach its frequency (the control held inside the window, for example by
the ring's current limit) slips once in about 1/e cycles for a frequency error e and keeps
exactly one fb edge a cycle in between, which a count of 128 cycles passes for e up to
0.78%. The sign of the phase error is therefore watched as well. fb's rising count is
sampled on ref's rising edge as well as on its falling edge, and the two samples tell
whether the fb edge came before or after ref's rising edge (late). A change of late in a
cycle with exactly one fb edge is a crossing of zero phase. A slip changes late in a cycle
with no fb edge or two. Between two slips such a loop crosses zero once, after 1/(2e) cycles
on one side, and then moves e·T_ref a cycle away from zero until it slips again.

A crossing that ends a run of late begun at a slip or at the loop's closure is a traverse,
and lock is held off for 112 cycles after it. The first three cycles after the closure are
not counted, because late still shows the fb edges from before it. Every loop with e of
0.45% or more slips or crosses zero again within 112 cycles of each traverse, so lock never
rises on it, whatever its phase at the closure.

A settling loop also reaches zero phase, 50 to 130 cycles after the closure in the model.
Its run toward zero mostly began at a fast first crossing, so that crossing is no traverse,
and jitter around zero brings late back within a few cycles. A crossing more than three
cycles after a traverse therefore withdraws it. A loop slipping at 0.45% is at least 72 ps
past zero by then, which a few ps of jitter cannot undo. Where neither exemption applies,
as in the model's noiseless cold starts, lock comes 112 cycles after the loop's first
crossing and not 128 cycles after the closure. At tt with N = 16 that is 2.909 µs against
2.473 µs with the former rule (model bench, commit de553b3).

The logic sees only the sign of the phase error, so two kinds of slipping loop can still
raise lock. The logic bench keeps a case of each as a listed miss:
- A loop slipping more slowly than 0.45% holds one sign for more than 112 cycles after its
  crossing, as a settled loop does. Lock rises between two slips and falls at the next one
  (held_slip_slow, 0.3%). The second loss within one calibration searches the band again
  and the third sets cal_fail. Below 0.044% lock is held for 1024 cycles between slips,
  which clears the loss count and the time-out, so nothing ends that state. Below 0.022%
  the phase error at the rise is within 100 ps.
- A closure transient that turns the phase round before the first slip (the ring below its
  target when the loop closes and 0.5% above it once the control is held) makes the
  crossing back look like a settling loop's, and lock can rise once before that slip
  (held_slip_reversal).

The table below gives the lock assertions with the control held from the closure, in the
logic bench at commit 7800428 (case held_slip, six closures at each parameter set). Every
band then runs at its frequency at the held level whatever vctrl does, scaled so that the
ring runs 0.5% off N·f_ref in the band in use, and vmon reads as at that level. At 0.80 VDD
the window monitor's upper threshold (0.794 VDD) is passed, so the band is moved and the
calibration then fails. The last column is the same case run with the lock detector of
commit ff5839c, which watched the sign only after a slip from lock.

| parameter set | closures (0.70, 0.75, 0.80 VDD, 0.5% slow and fast) | lock assertions | former rule |
|---|---|---|---|
| tt | 6 | 0 | 4, phase error 0.61–1.52 ns |
| ss_hot | 6 | 0 | 4, phase error 0.62–0.97 ns |
| ff_cold | 6 | 0 | 4, phase error 0.63–1.67 ns |

A wider sweep of the same case, run once outside the bench with 16 release phases at 0.70,
0.75, 0.79 and 0.80 VDD in both directions, gave no lock assertion in 384 closures at the
three parameter sets (commit 7800428). The next table gives the rule's reach in that sweep
at tt and 0.75 VDD, over 16 closures of 1600 cycles for each frequency error.

| frequency error | lock assertions | phase error at the rise |
|---|---|---|
| 5%, 2%, 1%, 0.45% | 0 | none |
| 0.4% | 32 | 1.84–1.89 ns |
| 0.3% | 32 | 0.42–1.94 ns |
| 0.2% | 32 | 0.95–1.91 ns |
| 0.1% | 32 | 1.46–1.86 ns |

fb is counted by two three-bit Gray counters in the fb domain (rising and falling edges)
with an asynchronous reset. Each is sampled on ref's falling edge through two flops, and
the counts are differences of successive samples, so a stopped fb reads 0. In lock the fb
edges sit near ref's rising edge, half a period from the sampling edge.

## 6. Reference loss and holdover

A detector in the fb domain watches the reference, so a lost reference is seen while every
ref-clocked flop is stopped. The rising edges of ref drive a three-bit Gray count and the
falling edges a toggle, so one bit changes on each edge. fb's rising edge samples this
count, and the loss is declared when two successive samples are equal. The comparison is
registered one fb period after the sample, which lets the first flop resolve as in a
two-flop synchroniser. The loss is therefore declared on the third fb rising edge after the
last reference edge at most, and on the second or third after the last rising edge in
lock. The detector is masked while hold = 1.

The declared loss acts without a reference edge:
- pump_en is cleared asynchronously, which holds the PFD in reset and stops the pump, so
  C1 holds vctrl (holdover);
- lock is cleared asynchronously, with no loss-of-lock event and no STATUS.lol;
- STATUS.ref_loss is set through an asynchronous clear of its flop.

The table below gives the logic bench's gaps in the model with the loop at N = 16. DN is
on from the first fb edge that finds no reference edge until the PFD's own stop ends it, at
fb's fall when the reference stopped low and at fb's next rise when it stopped high, so the
droop no longer waits for pump_en. The figures are the worst of three gaps at each of the
model's parameter sets (20 ns and 10 µs with the reference stopped high, 1 µs stopped low),
from the logic bench at commit d70c3da.

| parameter set | pump_en off after the last rising edge | C1 droop, stopped high | C1 droop, stopped low |
|---|---|---|---|
| tt | 12.44 ns | 7.4 mV | 3.6 mV |
| ss_hot | 12.93 ns | 7.5 mV | 3.8 mV |
| ff_cold | 12.43 ns | 10.9 mV | 5.2 mV |

When the reference returns, the detector sees its edges within two fb periods and releases
the clears. Two reference cycles later the sequencer takes the window monitor's state. With
vctrl inside the window the loop closes again from the PFD's idle state, with pump_en raised
on ref's falling edge and no band search, and lock is acquired again as after any closure.
With vctrl outside the window a band search is started first. A count of eight rising edges
between two fb rising edges reads as no edge, so an fb period of 7.5 to 8.5 reference periods
(the ring stalled) is also taken for a lost reference.

## 7. Reset state

Every output is defined from the assertion of reset: band 8, trim 8, m_sel 1 (N = 16),
hold 1, hsel 0, pump_en 0, lock 0, lol_irq 0, cal_done 0, cal_fail 0, prdata 0,
pready 1, pslverr 0. The preset is therefore applied from reset, before the bias settle
starts.
