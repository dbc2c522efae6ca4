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

Each figure names its run and whether it came from the schematic or an extracted layout. "CI of 1bf784b" is the `signoff run` of `.ci/run` on a clean clone of revision 1bf784b, whose circuits, benches, model and logic are those of this revision (later commits change only text, pending reasons and the generated datasheet tables). The datasheet (`doc/datasheet.md`) gives the same results as a reference manual, and `doc/figures.md` every row at every corner. The column benches of `signoff/rapwin.toml` take the extracted clamp and mirror and the comparator's schematic, because the extracted comparator's preamplifiers and latches are still too slow in the column (see `signoff/pending`). The full table at every corner is left in `build/signoff/NAME/spec/table.md` by `make check`, and rows that miss stand in `signoff/pending` with their reasons and attempts.

| Row | Limit | Result (schematic, with the extracted clamp and mirror) | Run |
|---|---|---|---|
| Pattern read, range A, typical and corners | 0 errors | 0 errors at all five corners | read_a, CI of 1bf784b |
| Pattern read, range B, typical and corners | 0 errors | 0 errors at all five corners | read_b, CI of 1bf784b |
| Read time, range A, ss | 30 ns | 37 ns with the comparator's schematic for the 50 kOhm limit cell after an open row (25 ns for the written states); 94 ns with the extracted comparator (signoff sim of 158760a) | readtime_a, CI of 1bf784b |
| Read time, range B, ss | 100 ns | 89.75 ns at worst with the comparator's schematic (59.1 ns for the written states); missed with the extracted comparator, where a first read after ren of a 250 kOhm cell after an open row fails at 100 ns | readtime_b, CI of 1bf784b |
| Cell voltage, 0 to 40 uA | 180 to 220 mV | 192.3 to 207.9 mV over every corner and both ranges | vcell, CI of 1bf784b |
| Range A low boundary, 3 sigma | 2.24 to 3.36 uA | mean 2.37 (fs) to 3.07 uA (sf), 3 sigma from 1.50 uA (fs) to 4.35 uA (sf) | bound_a, 20 samples, CI of 1bf784b |
| Range A high boundary, 3 sigma | 10.08 to 15.12 uA | mean 14.3 to 15.5 uA at tt, ss, ff and sf, 3 sigma up to 19.0 uA (ss); 12 of 20 fs samples and 2 ss samples not bracketed | bound_a, 20 samples, CI of 1bf784b |
| Range B low boundary, 3 sigma | 0.448 to 0.672 uA | mean 0.47 to 0.63 uA, 3 sigma from 0.21 to 1.05 uA (both at sf); 6 of 100 samples not bracketed | bound_b, 20 samples, CI of 1bf784b |
| Range B high boundary, 3 sigma | 2.016 to 3.024 uA | mean 2.60 to 2.83 uA, 3 sigma up to 3.57 uA (ss) | bound_b, 20 samples, CI of 1bf784b |
| Clamp phase margin | 50 degrees | 56.7 degrees at worst (ff, range B) | loop, CI of 1bf784b |
| Power-up settling | 2 us | 1.2 to 1.4 us at all five corners in both ranges | startup, CI of 1bf784b |
| Written cells after a power-up, even rows set, ren raised at the top of a 1 us ramp | 0 wrong reads | 0 at all five corners in both ranges | powerup_a and powerup_b, CI of 1bf784b |
| Written cells after a power-up, even rows reset, ren raised at the top of a 1 us or 100 ns ramp, reads at twice the nominal period | 0 wrong reads | 0 at all five corners in both ranges and ramps | powerup_even_reset_a, _b, _fast_a, _fast_b, CI of 1bf784b |
| Supply current, tt, range A every 50 ns | 150 uA | 84.6 uA with the comparator's schematic, reading rows of 6 kOhm and 200 kOhm in alternation with three of 35 kOhm; rows of lower resistance draw more | power, CI of 1bf784b |
| Comparator decisions and kick | 0 errors, 1 mV | 0 errors at every corner; kick 0.05 to 0.88 mV (ff) | comparator, CI of 1bf784b |
| Preamp gain | no row | 5.40 at tt, 6.96 at ss, 4.26 at ff, 6.20 at sf, 4.82 at fs | comparator, CI of 1bf784b |
| sl and bl within the rails | 100 mV | range A 29.3 to 42.3 mV, range B 39.6 to 63.5 mV over the corners | read_a and read_b, CI of 1bf784b |
| Misuse rows | see `signoff/rapwin.toml` | all met at every corner | misuse, CI of 1bf784b |
| Bench cell rows | see `signoff/rapwin.toml` | all met at every corner | cell, CI of 1bf784b |
| Model boundaries against the transistors | 10 % | 5.6 % at tt, 6.01 % at ss, 9.88 % at ff, 6.89 % at sf; the bench fails at fs (model against the schematic with the extracted clamp and mirror) | model, CI of 1bf784b |
| Sequencer testbench | 0 failures | 0 failures against the column model with its parameters from block runs at tt; the planted first-address fault is caught | seq_bench (model), CI of 1bf784b |
| Sequencer outputs after reset | 0 unknown | 0 on the RTL and on the synthesised netlist | seq_reset, CI of 1bf784b |
| Sequencer setup slack, slow and fast Liberty, 5 % derate | 0 ns | 13.09 ns (slow), 15.05 ns (fast) | seq_flow (routed netlist), CI of 1bf784b |
| Sequencer hold slack, slow and fast Liberty, 5 % derate | 0 ns | 0.48 ns (slow), 0.11 ns (fast) | seq_flow (routed netlist), CI of 1bf784b |
| Sequencer routing violations | 0 | 0 | seq_flow (routed netlist), CI of 1bf784b |

The range A read time, the four boundaries and the model's agreement at fs miss, and with the extracted comparator, which the read-time row of the specification asks for, the range B read time misses as well. The high decision waits for the load to settle from the preset at V_lo (R_L C near 20 ns at ss). The mirror's units went from L=1 to L=0.5 with a range B input bleed, which lets range B settle within the read after an LRS row (the fs boundaries are found again and the range A read time fell from 43 to 37 ns), but the single A unit now spreads the ratio by 6 % sigma at tt, which the bleed multiplies at the range A low boundary. The boundary samples of this run draw their mismatch differently from those of earlier runs, because the bias detector's MIM capacitor takes a draw of its own. Earlier runs read an HRS row right after an LRS row as 1 at sf, which did not occur in this run, and its cause was not found. The misses stand in `signoff/pending`, with the attempts in `doc/failures.md`.

The drawn blocks' own configurations:

| Block | Row | Limit | Result (extracted) | Run |
|---|---|---|---|---|
| clamp | clamp_loop_margin | 50 degrees | 62.7 degrees at worst (ff, range B); DRC clean, LVS match; SIGNOFF PASS | `signoff run signoff/clamp.toml`, CI of 1bf784b |
| mirror | mirror_ratio_a | 0.188 to 0.212, 3 sigma | mean 0.2035, 0.167 to 0.240 at tt with W=8 L=0.5 units (0.177 to 0.223 with the L=1 units of 8878a8a); DRC clean, LVS match, drain-swap fault caught | `signoff run signoff/mirror.toml`, CI of 1bf784b |
| comparator | comparator_offset | +-8 mV, 3 sigma | -4.91 to +8.06 mV at tt (signoff judges tt alone), against -10.52 to +10.29 mV on 3e5d9de before the preamplifier outputs were shielded; DRC clean, LVS match | `signoff run signoff/comparator.toml`, CI of 1bf784b |

A sweep of bridges and shorts on bl and sl on the model, with points read on the transistors, is recorded in `defects/results.md` (`make defects`, outside CI). Runs at the corner crossings that the locked corners leave out (slow and cold, fast and hot at 1.62 V, passives against devices) are recorded in `crossings/results.md` and run by `make crossings`, outside CI.

## Use

A fresh machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, compiles the bench cell, and runs the typical column read in both ranges, printing for each of the 16 rows the written value, dout and uflag |
| `make seq` | Runs the sequencer's testbench, reset test and OpenROAD flow once each through `signoff sim` |
| `make check` | Runs the measurement tests and `signoff run` on every configuration in `signoff/` |
| `make layouts` | Draws the clamp, mirror and comparator with their Magic scripts into `build/layout/` |
| `make pictures` | Writes the layout pictures in `doc/pictures/` from the built layouts |
| `make crossings` | Runs the shortest bench of each block at the corner crossings, outside CI |
| `make defects` | Sweeps bridges and shorts on bl and sl on the column model at -40, 25 and 100 C, reads a few points on the transistors, and writes `defects/results.md` and `defects/sweep.png`, outside CI |
| `make datasheet RUN="..."` | Writes the datasheet's generated tables (`doc/figures.md`) and plots from the reports of the last `make check`, and reruns one typical read for its waveform plot; needs matplotlib |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending` and its own run time. The clean-clone run of revision 1bf784b on 8 cores here took 7276 s (121 minutes), against an aim of 30 minutes and the CI machine's limit of 7200 s: the tests 72 s, the spec check 6457 s with all 8 cores busy from start to end, and the planted faults, which signoff runs after it, 608 s. Beside seven other runs, the 200 boundary samples took 78 s (range A) and 89 s (range B) each on average, the thirty power-up runs with written cells 6 to 9.5 minutes each, the ten pattern reads 7.5 to 14 minutes, the ten start-up runs 4 to 10 minutes, the five misuse runs about 9 minutes and the read-time searches at ss 18 and 23 minutes. Run times on this machine vary by a factor of two or more from day to day: the clean-clone run of c1da9d3, with a third of the power-up runs and without the savings below, took 58 minutes here (3485 s) and 4112 s on the CI machine, and in this session a c1da9d3 boundary sample took 134 s beside seven others against 85 s on the current benches. The benches take KLU, save only the vectors that they measure, and halt each boundary run once its outputs are read, each with the same figures in the runs compared (doc/failures.md, CI did not finish within two hours). The tests take about a minute on 8 workers.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: clamp, mirror, refstring, comparator (the window comparator), wdrv |
| `layout/` | Magic scripts of the clamp, mirror and comparator |
| `crossings/` | The crossing-corner configuration and its recorded results |
| `spice/` | readpath and column, with the decoder, write control and clock generator in sky130_fd_sc_hd cells |
| `cells/` | The bench cell, a Verilog-A filamentary valence-change device |
| `benches/` | ngspice decks, one for each bench of `signoff/rapwin.toml`, the read-out script of the pattern read, the model bench's script, and the sequencer's Icarus testbench and reset test with their scripts |
| `model/` | The real-number SystemVerilog column model, one module a block, and its boundary search |
| `rtl/` | The sequencer, described in `doc/datasheet.md` |
| `flow/` | The sequencer's OpenROAD flow script, its `config.mk` and its constraints |
| `defects/` | The defect sweep's configuration, model testbench and scripts, and its recorded results |
| `signoff/` | The column's configuration, the drawn blocks' configurations, the locked limits and the pending list |
| `tests/` | Tests of the measurement code; `tests/cases/` holds their inputs |
| `doc/` | The datasheet with its generated tables and plots, design review table, design failure notes, layout pictures, and the generators of all of these |
