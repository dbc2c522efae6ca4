# Rapwin

Rapwin is the read path for one column of a 1T1R resistive memory on SKY130. In one read it sorts the selected cell into 0, 1 or undefined, and flags the undefined cells that an ordinary sense amplifier would return as a random bit. It works from 1.62 to 1.98 V and -40 to 100 C, in either of two current ranges chosen by a pin.

A read clamp holds the selected cell at 0.2 V. A cascode mirror copies the cell current into a res_high_po load, at 1/5 in range A and 1x in range B, and a window comparator (two halves, each a cascoded preamplifier ahead of a StrongARM latch) compares the load voltage with two taps of a res_high_po string fed by the reference current. Load and string are made of one matched 16 kOhm unit, so each boundary is a current ratio set by unit counts, independent of sheet resistance, temperature and supply. After each decision the load is emptied and preset to vpre, a copy of the low tap, so every read starts at V_lo and the low decision follows the sign of the load's motion rather than its settled value. The first read after ren rises gets its preset from ren itself, and the load is left alone while ren is low. In range B the mirror input also carries 2 uA from a bleed sink of its own, which the B leg takes back out through as many copies, so that after an LRS row the mirror gate has less to travel and settles within the read.

```
 vbg --[1:5 divider]--> OTA --> follower gate          iref --> PMOS diode --> cascoded copies: string, vpre, bleed bias, vbp
                         ^          | drain --> mirror input (5 units) --+-- A leg (1 unit) --+  idle leg parked off
                         |          v source                             +-- B leg (5 units) -+--> load -- R_L (9 units) -- vss
  write driver ------> BL -- access[k] -- int[k] -- cell[k] -- SL <-- write driver    legs and load <-- bleed copies
  bleed sink <-------- BL                                               load <-- rst to vss, then pre to vpre, after each decision
  decoder(addr, ren, we) --> WL[15:0]                                   load --> window comparator lo  (V_lo = 2 units)
                                                                        load --> window comparator hi  (V_hi = 9 units)
                                                                        registers --> dout = hi, uflag = lo and not hi
```

The clamp, the mirror and the window comparator are drawn in Magic by one script each (`layout/`), with the mirror units in a common-centroid row with dummies and each preamp pair interdigitated in common centroid.

| Clamp | Mirror | Window comparator |
|---|---|---|
| ![clamp](doc/pictures/clamp_layout.png) | ![mirror](doc/pictures/mirror_layout.png) | ![comparator](doc/pictures/comparator_layout.png) |

## Results

Each figure names its run and whether it came from the schematic or an extracted layout. The column benches of `signoff/rapwin.toml` take the extracted clamp and mirror and the comparator's schematic (the extracted comparator's latch is too slow for the register clock at ss, see `signoff/pending`). "CI of 8878a8a" means the `signoff run` of `.ci/run` on a clean clone of revision 8878a8a, whose circuits and benches are those of this revision. The full table at every corner is left in `build/signoff/NAME/spec/table.md` by `make check`. Rows that miss stand in `signoff/pending` with their reasons.

| Row | Limit | Result (extracted clamp and mirror) | Run |
|---|---|---|---|
| Pattern read, range A, typical and corners | 0 errors | 0 errors at all five corners | read_a, CI of 8878a8a |
| Pattern read, range B, typical and corners | 0 errors | 0 errors at tt, ss, ff and fs; 1 error at sf, an HRS row after an LRS row | read_b, CI of 8878a8a |
| Read time, range A, ss | 30 ns | 43 ns for the 50 kOhm limit cell, 34 ns for the 10 kOhm one, 25 ns for the written states (CI of 8878a8a); 37, 34 and 25 ns on the L=0.5 mirror | readtime_a, CI of 8878a8a and `signoff sim` on the L=0.5 mirror |
| Read time, range B, ss | 100 ns | 89.75 ns at worst, 77.5 ns for the written states (CI of 8878a8a); 89.75 ns at worst and 59.1 ns for the written states on the L=0.5 mirror | readtime_b, CI of 8878a8a and `signoff sim` on the L=0.5 mirror |
| Cell voltage, 0 to 40 uA | 180 to 220 mV | 192.3 to 208.0 mV over every corner and both ranges | vcell, CI of 8878a8a |
| Range A low boundary, 3 sigma | 2.24 to 3.36 uA | mean 2.48 to 3.11 uA, 3 sigma from 1.81 uA (ff) to 3.86 uA (sf) | bound_a, 20 samples, CI of 8878a8a |
| Range A high boundary, 3 sigma | 10.08 to 15.12 uA | mean 14.2 to 15.9 uA, 3 sigma up to 17.3 uA (fs), one fs sample not bracketed | bound_a, 20 samples, CI of 8878a8a |
| Range B low boundary, 3 sigma | 0.448 to 0.672 uA | mean 0.48 to 0.57 uA at tt, ss, ff and sf, 3 sigma 0.30 to 0.71 uA, not found at fs (CI of 8878a8a); with the L=0.5 mirror units 0.500 uA at fs, 0.595 uA at tt and 0.598 uA at ss without mismatch, and at fs 17 of 20 samples found (mean 0.525 uA, 0.433 to 0.653 uA), 3 undefined down to 0.34 uA | bound_b, CI of 8878a8a; `signoff sim` at fs (20 samples), tt and ss on the L=0.5 mirror |
| Range B high boundary, 3 sigma | 2.016 to 3.024 uA | mean 2.62 to 2.91 uA, 3 sigma up to 3.20 uA (fs) in the CI of 8878a8a; with the L=0.5 mirror units mean 2.667 uA and 3 sigma 2.09 to 3.25 uA at fs, and 2.583 uA at tt and 2.709 uA at ss without mismatch | bound_b, CI of 8878a8a; `signoff sim` at fs (20 samples), tt and ss on the L=0.5 mirror |
| Clamp phase margin | 50 degrees | 56.8 degrees at worst (ff, range B) | loop, CI of 8878a8a |
| Power-up settling | 2 us | 1.15 to 1.3 us at all five corners in both ranges | startup, `signoff sim` at each corner on 0c0eeba |
| Supply current, tt, range A every 50 ns | 150 uA | 84.4 uA | power, CI of 8878a8a |
| sl and bl within the rails | 100 mV | range A 42.3 mV at tt, 33.9 mV at ss, 48.6 mV at sf; range B 59.2 mV at sf, and 60.7 mV at tt and 63.5 mV at ss on the L=0.5 mirror; the other corners not run yet | read_a and read_b, signoff sim of 3783bb5 and of the L=0.5 mirror |
| Model agreement, sequencer rows | | not built | |

The range A read time, the boundaries and one range B read at sf still miss, and the rail excursion is not yet run at every corner. The high decision waits for the load to settle from the preset at V_lo (R_L C near 20 ns at ss); a load of its own for the high half fixed the high boundary at tt but slowed the mirror input, and was taken out. The mirror's single A unit spreads the ratio by 3.8 to 5.7 % sigma with L=1 units and 6.0 % at tt with the L=0.5 units now drawn, which the bleed current multiplies at the low boundary. The L=0.5 units and the range B input bleed let the range B boundaries settle at fs after an LRS row, at that cost in matching (doc/failures.md). These are listed in `signoff/pending` with the drawn comparator's slow latch.

The drawn blocks' own configurations:

| Block | Row | Limit | Result (extracted) | Run |
|---|---|---|---|---|
| clamp | clamp_loop_margin | 50 degrees | 62.7 degrees at worst (ff, range B); DRC clean, LVS match | `signoff run signoff/clamp.toml`, CI of 8878a8a |
| mirror | mirror_ratio_a | 0.188 to 0.212, 3 sigma | mean 0.2035, 0.167 to 0.240 at tt with W=8 L=0.5 units (mean 0.1999, 0.177 to 0.223 with L=1 in the CI of 8878a8a); DRC clean, LVS match, drain-swap fault caught | `signoff run signoff/mirror.toml` on the L=0.5 mirror |
| comparator | comparator_offset | +-8 mV, 3 sigma | -10.52 to +10.29 mV at tt on 3e5d9de (signoff judges tt alone), against -7.76 to +7.42 mV on 7b33d4c before the cascode-source capacitors were drawn; the capacitors themselves leave the offsets unchanged and the cause is not found yet (failure notes, Comparator); -11.3 to +11.0 mV at ff by `signoff sim` on an earlier revision; DRC clean, LVS match | `signoff run signoff/comparator.toml` |

Runs at the corner crossings that the locked corners leave out (slow and cold, fast and hot at 1.62 V, passives against devices) are recorded in `crossings/results.md` and run by `make crossings`, outside CI.

## Use

A fresh machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, OpenVAF, Magic, netgen, KLayout and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, compiles the bench cell, and runs the typical column read in both ranges, printing for each of the 16 rows the written value, dout and uflag |
| `make check` | Runs the measurement tests and `signoff run` on every configuration in `signoff/` |
| `make layouts` | Draws the clamp, mirror and comparator with their Magic scripts into `build/layout/` |
| `make pictures` | Writes the layout pictures in `doc/pictures/` from the built layouts |
| `make crossings` | Runs the shortest bench of each block at the corner crossings, outside CI |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`. The clean-clone run of revision 8878a8a on 8 cores took 50 minutes (3007 s), against an aim of 30. The 200 boundary samples, the read-time searches at ss (about 13 minutes each) and five power-up runs that stalled until their 10-minute limit took most of it, and the tests took 2.6 minutes. The power-up runs of 0c0eeba end in 2.2 to 6.5 minutes each.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: clamp, mirror, refstring, comparator (the window comparator), wdrv |
| `layout/` | Magic scripts of the clamp, mirror and comparator |
| `crossings/` | The crossing-corner configuration and its recorded results |
| `spice/` | readpath and column, with the decoder, write control and clock generator in sky130_fd_sc_hd cells |
| `cells/` | The bench cell, a Verilog-A filamentary valence-change device |
| `benches/` | ngspice decks, one for each bench of `signoff/rapwin.toml`, and the read-out script of the pattern read |
| `signoff/` | The column's configuration, the drawn blocks' configurations, the locked limits and the pending list |
| `tests/` | Tests of the measurement code; `tests/cases/` holds their inputs |
| `doc/` | Design review table, design failure notes, layout pictures and their generator |
