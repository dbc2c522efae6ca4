# Rapwin

Rapwin is the read path for one column of a 1T1R resistive memory on SKY130. In one read it sorts the selected cell into 0, 1 or undefined, and flags the undefined cells that an ordinary sense amplifier would return as a random bit. It works from 1.62 to 1.98 V and -40 to 100 C, in either of two current ranges chosen by a pin.

A read clamp holds the selected cell at 0.2 V. A cascode mirror copies the cell current into a res_high_po load, at 1/5 in range A and 1x in range B, and two comparators (a preamplifier ahead of a StrongARM latch each) compare the load voltage with two taps of a res_high_po string fed by the reference current. Load and string are made of one matched 16 kOhm unit, so each boundary is a current ratio set by unit counts, independent of sheet resistance, temperature and supply.

```
 vbg --[1:5 divider]--> OTA --> follower gate          iref --> PMOS diode --> cascoded copies: string, bleed bias, vbp
                         ^          | drain --> mirror input (5 units) --+-- A leg (1 unit) --+  idle leg parked off
                         |          v source                             +-- B leg (5 units) -+--> load -- R_L (9 units) -- vss
  write driver ------> BL -- access[k] -- int[k] -- cell[k] -- SL <-- write driver    load <-- bleed copy, reset pulse
  bleed sink <-------- BL                                               load --> preamp --> StrongARM --> SR  lo  (V_lo = 2 units)
  decoder(addr, ren, we) --> WL[15:0]                                   load --> preamp --> StrongARM --> SR  hi  (V_hi = 9 units)
                                                                        registers --> dout = hi, uflag = lo and not hi
```

## Results

Every figure below comes from the schematic, since no block is drawn yet, and from the `signoff run signoff/rapwin.toml` of `.ci/run` on a clean clone of this revision unless the row names another run. The full table at every corner is left in `build/signoff/rapwin/spec/table.md` by `make check`. Rows that miss stand in `signoff/pending` with their reasons.

| Row | Limit | Result (schematic) | Where |
|---|---|---|---|
| Pattern read, range A, typical | 0 errors | 0 errors; LRS 4.35, HRS 426, undefined 35.0 kOhm after writing | read_a at tt |
| Pattern read, range A, corners | 0 errors | 0 at tt, ff, sf and fs; 2 at ss (undefined rows at 39 kOhm not flagged) | read_a |
| Pattern read, range B, typical | 0 errors | 0 errors; LRS 21.7, HRS 2120, undefined 176 kOhm | read_b at tt |
| Pattern read, range B, corners | 0 errors | 0 at tt, ss, sf and ff; 5 at fs (HRS rows after an LRS row flagged) | read_b |
| Read time, range A, ss | 30 ns | 52 ns for the written states; 10 and 50 kOhm cells not right within two periods | readtime_a |
| Read time, range B, ss | 100 ns | 84 ns for the written states, 120 ns for a 250 kOhm cell | readtime_b |
| Cell voltage, 0 to 40 uA | 180 to 220 mV | 192 to 208 mV over every corner and both ranges | vcell |
| Range A low boundary, 3 sigma | 2.24 to 3.36 uA | 3.68 uA mean at tt, 2.40 to 5.38 uA at ss | bound_a, 20 samples |
| Range A high boundary, 3 sigma | 10.08 to 15.12 uA | 20.6 uA mean at tt, 19.2 to 25.0 uA at ss | bound_a, 20 samples |
| Range B low boundary, 3 sigma | 0.448 to 0.672 uA | 0.417 uA mean at tt, 0.29 to 0.54 uA | bound_b, 20 samples |
| Range B high boundary, 3 sigma | 2.016 to 3.024 uA | 3.18 uA mean at tt, 2.87 to 3.48 uA | bound_b, 20 samples |
| Clamp phase margin | 50 degrees | 51.4 degrees at worst (ff, range B), 83.7 or more in range A | loop |
| Power-up settling | 2 us | 0.8 to 1.3 us in eight runs; the ss and fs runs in range B do not finish in their time limit | startup |
| Supply current, tt, range A every 50 ns | 150 uA | 80.9 uA | power |
| Model agreement, sequencer rows | | not built | |

The boundaries sit off nominal because the load node carries about 190 fF of comparator input, so it settles with some 36 ns against a 50 ns read, and because the bleed copy at the load takes more than its share in range B. These are the next design steps, with the corners of the pattern read and the read time.

## Use

A fresh machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, OpenVAF and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, compiles the bench cell, and runs the typical column read in both ranges, printing for each of the 16 rows the written value, dout and uflag |
| `make check` | Runs the measurement tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`. Its last run on a clean clone, on 8 cores, took 86 minutes against an aim of 30. The 200 boundary samples took most of it, and two power-up runs that hit their time limit took the rest. The power-up bench was made faster after that run.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: clamp, mirror, refstring, comparator, wdrv |
| `spice/` | readpath and column, with the decoder, write control and clock generator in sky130_fd_sc_hd cells |
| `cells/` | The bench cell, a Verilog-A filamentary valence-change device |
| `benches/` | ngspice decks, one for each bench of `signoff/rapwin.toml`, and the read-out script of the pattern read |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code; `tests/cases/` holds their inputs |
| `doc/` | Design review table and design failure notes |
