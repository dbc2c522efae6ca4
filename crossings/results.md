# Corner crossings

The locked corners hold slow devices with high passives and fast devices with low passives, each at one supply. The crossings below pair them the other way and were run once on the shortest bench of each block: the clamp loop, the cell voltage, the window comparator and the two boundary searches. They run outside CI and gate nothing.

## Run

The figures come from one run of `make crossings` at revision 26c7c85, which runs `signoff run -j 3 crossings/rapwin_crossings.toml`. The clamp, mirror and comparator were simulated from their Magic extraction (capacitance only), and the reference string, write driver and standard cells from their schematics. signoff marks every figure "schematic" for that reason. The table is left in build/signoff/rapwin_crossings/spec/table.md and every run's deck and log under build/signoff/rapwin_crossings/spec/.

The spec check took 415 s on a shared machine and 341 s in a clean export of the same revision, which gave the same figures. A boundary search takes 40 to 55 s, a comparator run about 100 s, a cell voltage sweep 30 to 70 s and a loop run under 12 s.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors | vbg |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | typical | 1.176 V |
| ff_hot_low_supply | ff | 1.62 V | 100 C | typical | 1.224 V |
| ff_rc_high | ff | 1.98 V | 100 C | high | 1.224 V |
| ss_rc_low | ss | 1.62 V | -40 C | low | 1.176 V |

The locked ss corner already holds slow devices at 1.62 V and -40 C with high passives, so ss_cold takes the same point with typical passives.

## Results

The limits are those of the specification and of the project's comparator rows. The boundary rows use the bounds of the mean ±3 sigma rows on a single run without mismatch. A boundary that a search did not bracket is given as the bound that the search reached, because every read of that search fell on one side.

| Bench | Figure | Corner | Value | Limit | Result |
|---|---|---|---|---|---|
| loop, range A | pm_deg | ss_cold | 62.8 deg | at least 50 | met |
| loop, range A | pm_deg | ff_hot_low_supply | 57.2 deg | at least 50 | met |
| loop, range A | pm_deg | ff_rc_high | 64.1 deg | at least 50 | met |
| loop, range A | pm_deg | ss_rc_low | 54.6 deg | at least 50 | met |
| loop, range B | pm_deg | ss_cold | 63.1 deg | at least 50 | met |
| loop, range B | pm_deg | ff_hot_low_supply | 59.1 deg | at least 50 | met |
| loop, range B | pm_deg | ff_rc_high | 63.0 deg | at least 50 | met |
| loop, range B | pm_deg | ss_rc_low | 57.6 deg | at least 50 | met |
| vcell, range A | vcell_min_mv | ss_cold | 192.3 mV | at least 180 | met |
| vcell, range A | vcell_min_mv | ff_hot_low_supply | 198.5 mV | at least 180 | met |
| vcell, range A | vcell_min_mv | ff_rc_high | 200.1 mV | at least 180 | met |
| vcell, range A | vcell_min_mv | ss_rc_low | 192.3 mV | at least 180 | met |
| vcell, range B | vcell_min_mv | ss_cold | 192.2 mV | at least 180 | met |
| vcell, range B | vcell_min_mv | ff_hot_low_supply | 198.5 mV | at least 180 | met |
| vcell, range B | vcell_min_mv | ff_rc_high | 200.0 mV | at least 180 | met |
| vcell, range B | vcell_min_mv | ss_rc_low | 192.2 mV | at least 180 | met |
| vcell, range A | vcell_max_mv | ss_cold | 199.9 mV | at most 220 | met |
| vcell, range A | vcell_max_mv | ff_hot_low_supply | 208.0 mV | at most 220 | met |
| vcell, range A | vcell_max_mv | ff_rc_high | 208.0 mV | at most 220 | met |
| vcell, range A | vcell_max_mv | ss_rc_low | 199.8 mV | at most 220 | met |
| vcell, range B | vcell_max_mv | ss_cold | 199.9 mV | at most 220 | met |
| vcell, range B | vcell_max_mv | ff_hot_low_supply | 208.0 mV | at most 220 | met |
| vcell, range B | vcell_max_mv | ff_rc_high | 208.0 mV | at most 220 | met |
| vcell, range B | vcell_max_mv | ss_rc_low | 199.8 mV | at most 220 | met |
| comparator | errors | ss_cold | 3 decisions | at most 0 | missed |
| comparator | errors | ff_hot_low_supply | 2 decisions | at most 0 | missed |
| comparator | errors | ff_rc_high | 6 decisions | at most 0 | missed |
| comparator | errors | ss_rc_low | 1 decision | at most 0 | missed |
| comparator | kick_mv | ss_cold | 0.76 mV | at most 1 | met |
| comparator | kick_mv | ff_hot_low_supply | 4.93 mV | at most 1 | missed |
| comparator | kick_mv | ff_rc_high | 11.98 mV | at most 1 | missed |
| comparator | kick_mv | ss_rc_low | 0.77 mV | at most 1 | met |
| bound_a | low_ua | ss_cold | below 1.58 uA | 2.24 to 3.36 | missed, not bracketed |
| bound_a | low_ua | ff_hot_low_supply | 1.78 uA | 2.24 to 3.36 | missed |
| bound_a | low_ua | ff_rc_high | below 1.65 uA | 2.24 to 3.36 | missed, not bracketed |
| bound_a | low_ua | ss_rc_low | below 1.58 uA | 2.24 to 3.36 | missed, not bracketed |
| bound_a | high_ua | ss_cold | above 17.35 uA | 10.08 to 15.12 | missed, not bracketed |
| bound_a | high_ua | ff_hot_low_supply | above 17.96 uA | 10.08 to 15.12 | missed, not bracketed |
| bound_a | high_ua | ff_rc_high | above 17.98 uA | 10.08 to 15.12 | missed, not bracketed |
| bound_a | high_ua | ss_rc_low | above 17.35 uA | 10.08 to 15.12 | missed, not bracketed |
| bound_b | low_ua | ss_cold | below 0.319 uA | 0.448 to 0.672 | missed, not bracketed |
| bound_b | low_ua | ff_hot_low_supply | below 0.349 uA | 0.448 to 0.672 | missed, not bracketed |
| bound_b | low_ua | ff_rc_high | below 0.352 uA | 0.448 to 0.672 | missed, not bracketed |
| bound_b | low_ua | ss_rc_low | below 0.315 uA | 0.448 to 0.672 | missed, not bracketed |
| bound_b | high_ua | ss_cold | above 3.45 uA | 2.016 to 3.024 | missed, not bracketed |
| bound_b | high_ua | ff_hot_low_supply | above 3.41 uA | 2.016 to 3.024 | missed, not bracketed |
| bound_b | high_ua | ff_rc_high | above 3.36 uA | 2.016 to 3.024 | missed, not bracketed |
| bound_b | high_ua | ss_rc_low | above 3.48 uA | 2.016 to 3.024 | missed, not bracketed |

## Misses

The clamp loop and the cell voltage hold at every crossing. The comparator and the boundaries do not.

The comparator makes wrong decisions at every crossing. They fall at 0.65 to 1.9 mV of input difference at every corner, and at ff_rc_high also at 3.5 to 3.8 mV on the low side within 100 ns of an input step (edges 2, 14 and 15). Its kick reaches 4.9 mV at ff_hot_low_supply and 12 mV at ff_rc_high.

No crossing places a boundary within its limits. Each search bisects the cell resistance over reads at the bench period, and the cell current at each step is printed in the run log. The reads show the following:

- At ss_cold and ss_rc_low, every read of the low search is flagged undefined, down to 1.58 uA in range A and 0.32 uA in range B. The high search never reads 1, and reads undefined from 14 to 16 uA upward in range A and from 2.8 uA upward in range B.
- At ff_rc_high, every read of the low search is flagged undefined and every read of the high search returns 0 with no flag, in both ranges.
- At ff_hot_low_supply in range B, every read of the low search returns 1 and every read of the high search returns 0 with no flag. In range A the low search brackets at 1.78 uA and the high search returns 0 with no flag.

The low search reads after an LRS row and the high search after an HRS row, so at ff_rc_high and ff_hot_low_supply the reads lean toward the state of the row read before and not toward the cell.

## Not run

- Mismatch samples. Each boundary is one run without mismatch, so no ±3 sigma figure exists for these corners.
- The column benches (read_a, read_b, readtime_a, readtime_b), startup, power, misuse and the bench cell at these corners.
- sf and fs devices with high or low passives, and tt devices at the supply and temperature extremes.
