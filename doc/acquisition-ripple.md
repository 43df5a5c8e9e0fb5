# Acquisition ripple at the top pump trim

## 1. Design

During acquisition the PFD can hold UP or DN for most of a reference period. The pump's
current then flows first into C2, so vctrl moves at about I_CP/C2 until the pump leaves
its compliance, and once the pulse ends it relaxes toward the voltage on C1 with a time
constant of about R·C2. The largest step comes with the highest I_CP·R, at trim 31 with
R at its ss_hot value (×1.2).

The window monitor trips outside the control window, with its lowest high trip at
74.9% VDD and its highest low trip at 23.4% VDD over the 16 mismatch seeds at ss_hot
(rows vmon_hi_trip and vmon_lo_trip). A full-period pulse from a lock point at a window
end crosses that gap of about 0.05 to 0.1 VDD within a nanosecond, so the monitor is
expected to flag during acquisition. The sequencer moves the band, and the lock detector
drops lock, only after the monitor has flagged for 32 consecutive reference cycles, and
that filter is what keeps such pulses from acting.

## 2. Run

The pfdcp bench drives the PFD, pump, filter, preset (off), monitor and V-to-I at ss_hot
with four full-period pulses in a row (3.7 ns each, ending 0.3 ns before the next
reference edge, as in a cycle slip), from a lock point at each window end. The monitor's
output is read at every reference edge, which is where the sequencer's synchroniser
samples it. The table gives the figures of the bench's run at ss_hot (runs ripple_hi and
ripple_lo).

| case | lock point | pulses | vctrl after the first pulse | vctrl over four pulses | monitor flag at the reference edges |
|---|---|---|---|---|---|
| window top | 70% VDD | UP | 97.2% VDD | 97.6% VDD | hi at 4 of 5 edges |
| window bottom | 30% VDD | DN | 4.4% VDD | 4.4% VDD | lo at 4 of 4 edges |

Both trip points are passed in the first pulse, and vctrl stops only at the pump's
compliance. Between pulses vctrl falls back by about 6% VDD, which is not enough to
clear the flag before the next edge.

Shorter pulses show where the flag starts to reach the synchroniser. The same deck was
run outside the bench at ss_hot with one pulse of each width from the same lock points.
An UP pulse starts at a reference edge, so the next sample comes a period later, after
vctrl has relaxed for the rest of the period. A DN pulse ends at a reference edge, which
samples the flag at vctrl's extreme. The table gives vctrl's extreme and the samples that
find the flag.

| pulse | window top: vctrl | hi sampled | window bottom: vctrl | lo sampled |
|---|---|---|---|---|
| 0.5 ns | 83.9% VDD | no | 20.0% VDD | no |
| 1.0 ns | 92.0% VDD | at the next edge | 12.1% VDD | at the edge that ends the pulse |
| 1.5 ns | 95.3% VDD | at the next edge | 7.6% VDD | at that edge and the next |
| 2.0 ns | 96.5% VDD | at the next edge | not run | |
| 3.0 ns | 97.1% VDD | at the next edge | not run | |

A phase error of half a nanosecond at a window end is not sampled. From about a quarter
period on, every such pulse is sampled once, and from about 1.5 ns a DN pulse is sampled
twice.

## 3. Verdict

The architecture gives no limit on the ripple's peak, so the figures are printed
(ripple_hi_peak_pct, ripple_hi_flags, ripple_lo_peak_pct, ripple_lo_flags) and hold no
row. The limit that applies is the 32-cycle filter: the monitor flags at every reference
edge for as long as full-period pulses last, so a slip that lasted 32 reference cycles
would move the band. The transistor run cannot show how long acquisition lasts, because
its loop is open. The model's cold starts at every corner and N apply the same filter to
the same thresholds with the filter's R, C1 and C2, so its lock-time and assertion rows
judge whether an acquisition lasts long enough to act on the flag.
