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

Every figure below comes from the schematic (no block is drawn yet), from `signoff sim signoff/rapwin.toml BENCH` at the corner named, or from the run named in its row. The full table at every corner is in `build/signoff/rapwin/spec/table.md` after `make check`.

RESULTS_TABLE

## Use

A fresh machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem, OpenVAF and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, compiles the bench cell, and runs the typical column read in both ranges, printing for each of the 16 rows the written value, dout and uflag |
| `make check` | Runs the measurement tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it needs, runs `make check` and prints `signoff/pending`. CI_TIME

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
