# CI's CPU budget

The whole `signoff run` is to stay at or below 150 CPU-minutes once the logic, the model
and the loop at every corner are in (200 in the architecture's budget).

## 1. Attempts

The table lists each attempt with its figure and the run that gave it.

| attempt | what was tried | figure | run |
|---|---|---|---|
| 1 | vco bench: band segments sized from the group before, the divider's limit searched from a start point, the counters on KLU, one run a counter state kept; loop bench: ngspice runs one at a time; model bench at most two at a time | 159.1 CPU-minutes (vco 37.4 over six runs, loop about 83 over three corners, model 13.6 plus builds, faults and logic the rest); 174.4 in a second run of the same benches | CI of commits fa71e49 and e3a824d |

## 2. Where the next saving lies

Run (ii) of the loop bench (the whole deck for 88 ns, about 14 CPU-minutes a corner) and
the model's block measurements that the loop bench repeats for its agreement row (about
5 a corner, of which the sweeps of bands that N = 16 never picks are about 1.5) are the
largest items. In the vco bench 93% of the time is the transistor models' evaluation, so
its cost follows the number of time points.
