# Corner crossings

The locked corners hold slow devices with high passives and fast devices with low passives, each at one supply. The crossings below pair them the other way and were run once on the shortest bench of each block: the clamp loop, the cell voltage, the window comparator and the two boundary searches. They run outside CI and gate nothing.

## Run

The figures come from one run of `make crossings` at revision a0e1fa8, which runs `signoff run -j 3 crossings/rapwin_crossings.toml`. The clamp and mirror were simulated from their Magic extraction (capacitance only). The comparator, reference string, write driver and standard cells were simulated from their schematics, as in the column configuration, so signoff marks every figure "schematic". The table is left in build/signoff/rapwin_crossings/spec/table.md, with every run's deck and log beside it.

The spec check took 326 s on a shared machine. A loop run takes under 10 s, a cell voltage sweep 25 to 60 s, a boundary search 35 to 50 s and a comparator run about 70 s.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors | vbg |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | typical | 1.176 V |
| ff_hot_low_supply | ff | 1.62 V | 100 C | typical | 1.224 V |
| ff_rc_high | ff | 1.98 V | 100 C | high | 1.224 V |
| ss_rc_low | ss | 1.62 V | -40 C | low | 1.176 V |

The locked ss corner already holds slow devices at 1.62 V and -40 C with high passives, so ss_cold takes the same point with typical passives.

## Results

The limits are those of the specification and of the project's comparator rows. Each boundary is a single run without mismatch, held to the bounds of the mean ±3 sigma row. A boundary search bisects the cell resistance in five steps of 3 % resolution.

| Bench | Figure | Corner | Value | Limit | Result |
|---|---|---|---|---|---|
| loop, range A | pm_deg | ss_cold | 62.8 deg | at least 50 | met |
| loop, range A | pm_deg | ff_hot_low_supply | 57.2 deg | at least 50 | met |
| loop, range A | pm_deg | ff_rc_high | 64.1 deg | at least 50 | met |
| loop, range A | pm_deg | ss_rc_low | 54.6 deg | at least 50 | met |
| loop, range B | pm_deg | ss_cold | 63.2 deg | at least 50 | met |
| loop, range B | pm_deg | ff_hot_low_supply | 59.1 deg | at least 50 | met |
| loop, range B | pm_deg | ff_rc_high | 63.0 deg | at least 50 | met |
| loop, range B | pm_deg | ss_rc_low | 57.7 deg | at least 50 | met |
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
| comparator | errors | ss_cold | 0 decisions | at most 0 | met |
| comparator | errors | ff_hot_low_supply | 0 decisions | at most 0 | met |
| comparator | errors | ff_rc_high | 0 decisions | at most 0 | met |
| comparator | errors | ss_rc_low | 0 decisions | at most 0 | met |
| comparator | kick_mv | ss_cold | 0.05 mV | at most 1 | met |
| comparator | kick_mv | ff_hot_low_supply | 1.36 mV | at most 1 | missed |
| comparator | kick_mv | ff_rc_high | 3.60 mV | at most 1 | missed |
| comparator | kick_mv | ss_rc_low | 0.03 mV | at most 1 | met |
| bound_a | low_ua | ss_cold | 3.09 uA | 2.24 to 3.36 | met |
| bound_a | low_ua | ff_hot_low_supply | 2.66 uA | 2.24 to 3.36 | met |
| bound_a | low_ua | ff_rc_high | 2.15 uA | 2.24 to 3.36 | missed |
| bound_a | low_ua | ss_rc_low | 3.09 uA | 2.24 to 3.36 | met |
| bound_a | high_ua | ss_cold | 14.29 uA | 10.08 to 15.12 | met |
| bound_a | high_ua | ff_hot_low_supply | 15.72 uA | 10.08 to 15.12 | missed |
| bound_a | high_ua | ff_rc_high | 16.21 uA | 10.08 to 15.12 | missed |
| bound_a | high_ua | ss_rc_low | 13.87 uA | 10.08 to 15.12 | met |
| bound_b | low_ua | ss_cold | 0.588 uA | 0.448 to 0.672 | met |
| bound_b | low_ua | ff_hot_low_supply | 0.365 uA | 0.448 to 0.672 | missed |
| bound_b | low_ua | ff_rc_high | below 0.352 uA | 0.448 to 0.672 | missed, not bracketed |
| bound_b | low_ua | ss_rc_low | 0.601 uA | 0.448 to 0.672 | met |
| bound_b | high_ua | ss_cold | 2.60 uA | 2.016 to 3.024 | met |
| bound_b | high_ua | ff_hot_low_supply | 2.83 uA | 2.016 to 3.024 | met |
| bound_b | high_ua | ff_rc_high | 2.95 uA | 2.016 to 3.024 | met |
| bound_b | high_ua | ss_rc_low | 2.62 uA | 2.016 to 3.024 | met |

## Misses

The clamp loop, the cell voltage and the comparator decisions hold at every crossing, and so do both boundaries at the two slow crossings. The misses are all at fast devices and 100 C.

The comparator kick is 1.36 mV at ff_hot_low_supply and 3.60 mV at ff_rc_high against 1 mV.

With the capacitors on the comparator's cascode sources (revision 3e5d9de), `signoff sim` of the comparator bench at these two crossings gave 0.50 mV at ff_hot_low_supply and 1.42 mV at ff_rc_high, with no wrong decision. The other rows were not run again.

The range A boundaries spread apart at the fast crossings. The low boundary falls to 2.15 uA (-23 %) at ff_rc_high, and the high boundary rises to 15.72 uA (+25 %) at ff_hot_low_supply and 16.21 uA (+29 %) at ff_rc_high.

The range B low boundary falls to 0.365 uA (-35 %) at ff_hot_low_supply. At ff_rc_high the search did not bracket it, because every read from 0.555 uA down to 0.352 uA was flagged undefined, so the boundary lies below 0.352 uA. signoff prints no value for that search and lists the row as not measured.

## Comparator netlist

The comparator is taken from its schematic. With its extracted netlist in place (a run of the same revision with the comparator's layout listed), nearly every read of the boundary searches was flagged undefined at all four crossings. Only the range B high boundary was bracketed, at ss_cold (3.40 uA) and ss_rc_low (3.23 uA), and both lie above 3.024 uA. The comparator's own configuration holds its extracted netlist at the locked corners only.

## Not run

- Mismatch samples. No ±3 sigma figure exists for these corners.
- The column benches (read_a, read_b, readtime_a, readtime_b), startup, power, misuse and the bench cell.
- sf and fs devices with high or low passives, and tt devices at the supply and temperature extremes.
