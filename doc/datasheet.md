# Rapwin datasheet

Rapwin is the read path of one column of a 1T1R resistive memory on SKY130. It reads the selected cell at a clamped 0.2 V and sorts it into three classes: 1 (LRS), 0 (HRS) and undefined, a cell between the two written states that an ordinary sense amplifier would return as a random bit. The column holds 16 nfet_01v8 access devices, a standard-cell row decoder, a transmission-gate write driver for SET and RESET, and the read path: the clamp, a cascode mirror, a res_high_po reference string and load, and a window comparator of two StrongARM latches with output registers.

Each class boundary is a ratio of the cell current to the reference current, because the load and the string are made of one matched res_high_po unit. Two current ranges are chosen by the range_b pin.

| Range | LRS cells | HRS cells | Undefined cells | Low boundary (HRS to undefined) | High boundary (undefined to LRS) |
|---|---|---|---|---|---|
| A (range_b low) | 10 kOhm or less | 100 kOhm or more | 25 to 50 kOhm | 2.8 uA | 12.6 uA |
| B (range_b high) | 50 kOhm or less | 500 kOhm or more | 125 to 250 kOhm | 0.56 uA | 2.52 uA |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vbg | analog input | Bandgap voltage, 1.2 V ±2 %, drives the clamp's reference divider (high impedance) |
| iref | analog | Reference current of 2.52 uA drawn out of the pin by an external sink; sets both taps and all bias currents |
| ren | input | Read enable. The clamp holds bl at 0.2 V and the word line of the addressed row is on while ren is high |
| we, wd | input | Write enable and write data (1 SET, 0 RESET) of the addressed row |
| a0 to a3 | input | Row address, a0 the least significant bit |
| range_b | input | Current range, low for range A, high for range B |
| clk | input | Read strobe. Each rising edge while ren is high ends one read and starts the next |
| dout | output | Registered result: 1 for an LRS cell, 0 for HRS and for an undefined cell |
| uflag | output | Registered flag: high for an undefined cell |
| int0 to int15 | analog | Bottom terminal of each access device, to the te terminal of the cell of that row (be on sl). SET drives intK above sl, RESET drives sl above intK |
| sl | analog | Source line, the other terminal of every cell |

All logic inputs are sky130_fd_sc_hd levels on vdd. dout and uflag are driven by sky130_fd_sc_hd gates.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 100 | C |
| vbg | 1.176 | 1.2 | 1.224 | V |
| Reference current iref | | 2.52 | | uA |
| Cell current, both ranges | 0 | | 40 | uA |
| Read period, range A | 50 | | | ns |
| Read period, range B | 100 | | | ns |

## Reading

While ren is high the clamp holds the bitline at 0.2 V through the addressed access device, and the mirror copies the cell current into the load, at 1/5 in range A and 1x in range B. On each rising edge of clk the window comparator compares the load voltage with the two string taps (V_lo and V_hi). About 2 ns later the output registers take the result, the load is emptied and then preset to a copy of V_lo, and the next read begins. The result of a read therefore appears on dout and uflag just after the rising edge that ends it, and stays there until the next edge.

The first read after ren rises gets its preset from ren, so it starts at ren and ends at the first rising edge of clk. The address must change at the rising edge that ends the previous read, within about 2 ns of it and before the load preset. An address change later in a read spoils that read alone (see Limits of use).

Note that every rising clk edge while ren is high discharges the load. clk must be a single strobe at the end of each read, never a free-running clock faster than the read period. The sequencer described below drives it this way.

| Read timing | Range A | Range B | Run |
|---|---|---|---|
| Read time at ss, 1.62 V, -40 C, worst case (limit 30 and 100 ns) | 37 ns with the comparator's schematic, 94 ns with the extracted comparator (signoff sim of 158760a), missed | 89.75 ns with the comparator's schematic; missed with the extracted comparator (a first read after ren of a 250 kOhm cell after an open row fails at 100 ns) | readtime_a, readtime_b, CI of 1bf784b |
| Read time at ss for the written states, comparator schematic | 25 ns | 59.1 ns | readtime_a, readtime_b, CI of 1bf784b |
| Read period used by the pattern reads at every corner (1.62, 1.8 and 1.98 V) | 50 ns | 100 ns | read_a, read_b |
| Address change after the ending edge | within 2 ns | within 2 ns | misuse |

## Writing

A write takes we high with ren low. wd selects SET (1) or RESET (0). The write driver slews sl and bl, so the cells of the other rows, whose nodes float, are not disturbed. Every write ends with bl held at vss for 5 to 10 ns before the clamp takes bl back. After a RESET, sl is left on a weak ramp sink until the next read or write.

The ramp sink takes its current from the reference bias, which starts only as vdd passes about 1.2 V. While the bias detector reports a missing bias, through a power-up until the bias has started and whenever iref is missing, sl is held on its strong pull-down and the sl keeper is off, the clamp's follower is off and bl is held at vss by the write end's pull-down, and no word line opens for a read; dout reads 0 with uflag raised. A power-up therefore leaves the stored cells as they were written, whatever state the write latch and the write-end delay cells come up in. The benches raise ren at the top of the ramp; a read asked for earlier waits with its word line closed until the bias has started, and then finds bl at vss, which is reasoned from the circuit and not simulated. The power-up benches read both phases of the written checkerboard with no write and ren raised at the top of the supply ramp. powerup_a and powerup_b hold even rows set, ramp the supply in 1 us and start the latch at 0 and the delay cells at 1. powerup_even_reset_a and powerup_even_reset_b (1 us ramp) and powerup_even_reset_fast_a and powerup_even_reset_fast_b (100 ns ramp) hold even rows reset, so row 0, which ren addresses first, is an HRS cell, and start the latch and the delay cells at 0. In signoff sim of cebfb0b and c334ad7 (one circuit), one bench at one corner at a time, the even-reset benches read every row right at all five corners in both ranges and ramps, no cell moved by more than 0.03 %, and as ren rose bl stood under 0.5 mV wherever the bias had not started by the top of the ramp (every 100 ns ramp, and the 1 us ramp at ss and sf) and at 0.15 to 0.22 V, the clamp's own level, where it had. The CI of 1bf784b gave the same: every row read right in all twenty runs, cells moved by at most 0.026 %, and bl stood at 0.07 to 0.42 mV or 0.15 to 0.22 V as ren rose, as above. A plain ngspice run of the range B deck at ff with the supply dropped for 1 us and back in 100 ns read every row right with bl at 0.3 mV as ren rose. Reads may start with ren raised as the supply arrives, and are right once the read path has settled (see Characteristics).

| Write timing | Range A | Range B | Run |
|---|---|---|---|
| we high time used by the pattern writes at every corner | 100 ns | 300 ns | read_a, read_b |
| Write period used by the pattern writes | 200 ns | 500 ns | read_a, read_b |
| we falling to ren rising after a RESET (write-to-read time) | 125 ns | 225 ns | read_a, read_b (row 0 read after the reset of row 15) |
| we falling to ren rising after a SET | 5 ns | not run | misuse (an HRS row read right after a SET of another row) |
| Address held after we falls | 2 ns | not run at 2 ns (the pattern writes hold it 195 ns) | misuse, read_b |

The write-to-read times are those at which the pattern benches read row 0 right after the RESET of row 15 at every corner. Shorter times after a RESET were not run. A read asked for while the write end is still running waits with its word line off.

## Characteristics

Every figure of the specification's rows, at every corner, stands in the generated tables of doc/figures.md, with the run that made it and the netlist that signoff simulated. The corners are:

| Corner | Process | vdd | Temperature | Resistors and capacitors | vbg |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 1.2 V |
| ss | ss | 1.62 V | -40 C | high | 1.176 V |
| ff | ff | 1.98 V | 100 C | low | 1.224 V |
| sf | fast NMOS, slow PMOS | 1.62 V | -40 C | typical | 1.176 V |
| fs | slow NMOS, fast PMOS | 1.62 V | 100 C | typical | 1.224 V |

The figures below come from the clean-clone `.ci/run` of revision 1bf784b ("CI of 1bf784b"). The column benches simulate the extracted clamp and mirror and the schematics of every other block, the comparator included (its extracted netlist is still too slow in the column). Rows marked missed stand in signoff/pending with their reasons and attempts.

| Parameter | Limit | Result over the corners | Status |
|---|---|---|---|
| Pattern read, range A (checkerboard and three undefined cells) | 0 errors | 0 at every corner | met |
| Pattern read, range B | 0 errors | 0 at every corner | met |
| Read time at ss, range A | 30 ns | 37 ns with the comparator's schematic (50 kOhm limit cell after an open row, 25 ns for written states), 94 ns with the extracted comparator (signoff sim of 158760a) | missed |
| Read time at ss, range B | 100 ns | 89.75 ns with the comparator's schematic; with the extracted comparator a first read after ren of a 250 kOhm cell after an open row fails at 100 ns | missed with the extracted comparator |
| Voltage across the cell, 0 to 40 uA | 180 to 220 mV | 192.3 to 207.9 mV | met |
| Range A low boundary, mean ±3 sigma of 20 samples | 2.24 to 3.36 uA | mean 2.37 to 3.07 uA, 3 sigma from 1.50 to 4.35 uA | missed |
| Range A high boundary | 10.08 to 15.12 uA | mean 14.3 to 15.5 uA, 3 sigma up to 19.0 uA; 12 of 20 fs samples and 2 ss samples not bracketed | missed |
| Range B low boundary | 0.448 to 0.672 uA | mean 0.47 to 0.63 uA, 3 sigma from 0.21 to 1.05 uA; 6 of 100 samples not bracketed | missed |
| Range B high boundary | 2.016 to 3.024 uA | mean 2.60 to 2.83 uA, 3 sigma up to 3.57 uA | missed |
| Clamp loop phase margin | 50 degrees | 56.7 degrees at worst (ff, range B) | met |
| Power-up settling after enable | 2 us | 1.2 to 1.4 us | met |
| Written cells read after a power-up, even rows set (1 us ramp, ren raised at its top, no write, second scan of 16 rows) | 0 wrong reads | 0 at every corner in both ranges | met |
| Written cells read after a power-up, even rows reset (1 us and 100 ns ramps, reads at twice the nominal period, otherwise as above) | 0 wrong reads | 0 at every corner in both ranges and ramps | met |
| Supply current, tt, range A, a read every 50 ns | 150 uA | 84.6 uA with the comparator's schematic, reading rows of 6 kOhm and 200 kOhm in alternation with three of 35 kOhm; rows of lower resistance draw more, and a written LRS cell is 4.0 to 4.8 kOhm | met for that data |
| Model boundaries against the transistors | 10 % | 5.6 % tt, 6.01 % ss, 9.88 % ff, 6.89 % sf; the bench fails at fs | missed at fs |
| Comparator decisions at 2 mV and after a 1.1 V input | 0 errors | 0 at every corner | met |
| Load-node kick within 1 ns of a clock edge | 1 mV | 0.05 to 0.88 mV | met |
| sl and bl beyond the supply rails during writes and reads | 100 mV | 29 to 64 mV | met |

The boundaries at every corner, as mean and 3 sigma of the 20-sample runs, are plotted below against the ±20 % band, with the model's boundaries beside them. The second plot shows range A reads of an LRS, an undefined and an HRS cell at tt, each after a row of the opposite state: the load is preset near V_lo after each rising clk edge and climbs toward its settled level, and the decisions at the next edge sort the cells.

![boundaries](pictures/boundaries.png)

![range A reads](pictures/read_a.png)

The drawn blocks' own rows, on their extracted netlists in the same run: the clamp's phase margin is 62.7 degrees at worst (SIGNOFF PASS), the mirror's range A ratio spreads 0.167 to 0.240 at 3 sigma against 0.188 to 0.212 (missed), and the comparator's offset spreads -4.91 to +8.06 mV at 3 sigma against ±8 mV (missed by 0.06 mV). Each passes DRC and LVS.

## Column model

A real-number SystemVerilog model of the column (model/, one module a block) runs in Icarus and carries what is too long for transistor runs: the defect sweep and the sequencer's testbench. Its top, `column_model`, has the column's logic pins. Its parameters are read from a file (`+model_params=PATH`) that the model bench writes at each corner from short block runs, and a missing, garbled or incomplete file stops the simulation.

| Block | Equation | Parameters, from the block run at the corner |
|---|---|---|
| Cell array | one resistance a row; SET and RESET write an LRS or HRS value | none (a testbench sets the cells) |
| Clamp | bl = bl_zero + bl_slope I; I = (bl - sl) / (R_cell + R_access); the follower current reaches its new value through a fast lag and a weighted slow tail, and the cell current carries a decaying excess while bl returns from the previous row | bl and cell voltage against current, and the follower and cell currents after a row change, of the clamp with the column's sixteen access devices on bl |
| Mirror | I_leg = ratio I_in + offset, with ratio and offset taken between their values at the low and the high tap by the load voltage; fast lag and slow tail | both legs at cells near both boundaries, and the leg current after a row change |
| Load | C dV/dt = I_leg - V / R_L; each preset sets V to base + share V | R_L from the string, the node's pole from its own equation, and the preset level, from the load with the column's clock generator |
| Reference string | V_lo and V_hi | the string at the reference current |
| Window comparator | lo = V_load > V_lo + offset_lo and hi = V_load > V_hi + offset_hi, sampled on the comparator clock and valid after their delays | offset of each half by bisection and the delay at 5 mV |
| Clock generator and registers | comparator clock, register clock, load reset and preset at their delays after each rising clk edge, and the first preset from ren; dout = hi and uflag = lo and not hi | delays of the column's own clock generator |

The model bench compares the model's four boundaries with those of the transistor boundary decks, run once each without mismatch at the same corner, and prints the worst difference as model_agreement (limit 10 %). In the CI of 1bf784b it gave 5.6 % at tt, 6.01 % at ss, 9.88 % at ff and 6.89 % at sf, and the bench failed at fs (doc/figures.md lists the eight boundaries at each corner). At ss the transistors' range B low decision is taken within a nanosecond of the register clock and moves with the integration step and with changes that leave its deck's circuit as it was (a 50 fF capacitor on a node that stays at vss there moved it from 0.512 to 0.580 uA), so the ss figure is not a settled one. At sf the transistors' range B low boundary moved by one bisection step, from 0.634 to 0.654 uA, when the boundary slice took KLU in place of the default solver (signoff sim of bound_b at sf without mismatch on 1bf784b with and without KLU, and on c1da9d3), which took the sf figure from 3.96 % to 6.89 %; so that decision, too, depends on the solver's rounding. At fs the transistors' range A high boundary is not found at all. The model therefore serves the sequencer's testbench and the defect sweep, and its boundaries are not a substitute for the transistor runs.

## Bitline and source line faults

A bridge or short on bl or sl was swept on the column model from 10 GOhm down to 1 Ohm at -40, 25 and 100 C (`make defects`, recorded with its generator in defects/results.md and defects/sweep.png). The model's parameters come from block runs at the typical process and 1.8 V at each temperature. At each point the model reads an LRS row of 5 kOhm and an HRS row of 400 kOhm in both orders. The largest resistance at which a read is flagged undefined, and the largest at which a read returns the wrong value without a flag, were the same at all three temperatures except sl to vdd at 100 C:

| Fault | Range A flagged | Range A wrong | Range B flagged | Range B wrong |
|---|---|---|---|---|
| bl to vss | 56.2 kOhm | 10 kOhm | 316 kOhm | 56.2 kOhm |
| bl to sl | 56.2 kOhm | 10 kOhm | 316 kOhm | 56.2 kOhm |
| bl to vdd | 56.2 kOhm | 31.6 kOhm | never | 178 kOhm |
| sl to vdd | 316 Ohm (562 Ohm at 100 C) | 178 Ohm (316 Ohm at 100 C) | 316 Ohm (never at 100 C) | 178 Ohm (316 Ohm at 100 C) |
| sl to vss | never | never | never | never |

A bridge to vss or to sl adds current to the cell's, so HRS reads are flagged first and turn to 1 only at lower resistance. sl is held by the write driver's pull-down of 30 to 44 Ohm, so a bridge from sl to vdd matters only below a few hundred ohms, and a short from sl to vss does nothing. A bridge from bl to vdd takes current away from the clamp's follower, which can only source current.

Eight points at each temperature were read on the transistors (the boundary slice with the bridge resistor added). Seventeen of 24 agree with the model. The transistors read LRS rows as 0, without a flag, with a 562 kOhm bridge from bl to vdd, where the model reads every row right down to about 56 kOhm. Once the bridge current exceeds the cell current and the bleed, bl rises, the clamp's loop saturates and does not recover within the read, and the model does not carry that recovery. The undefined flag does not cover such a bridge, so a bitline leaking to vdd through some 0.5 MOhm or less can return wrong data silently.

## Sequencer

The sequencer (`rtl/sequencer.sv`) reads all 16 rows of one column in a single scan and reports the read bits, the number of undefined cells and the first row that read undefined. It runs from one 20 ns clock (`clk`), holds `ren` high for the whole scan and drives the column's clock as one strobe at the end of each read. The column discharges and presets its load on every rising clock edge, so a free-running column clock would cut every read short.

### Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | System clock, 20 ns period |
| `rst_n` | in | 1 | Reset, active low, synchronous to `clk` |
| `start` | in | 1 | Starts a scan when sampled high while `busy` is low |
| `range_b` | in | 1 | Range of the scan (0 for range A, 1 for range B), sampled with `start` |
| `wait_a` | in | 4 | Clock cycles per read in range A |
| `wait_b` | in | 4 | Clock cycles per read in range B |
| `busy` | out | 1 | High from the cycle after `start` is taken until the scan ends |
| `done` | out | 1 | High from the end of a scan until the next scan starts or reset |
| `data` | out | 16 | Read bits, bit k from row k (`dout` of the column) |
| `undefined_count` | out | 5 | Rows that read undefined (`uflag` high), 0 to 16 |
| `first_address` | out | 4 | Lowest row that read undefined, valid while `first_valid` is high |
| `first_valid` | out | 1 | At least one row read undefined |
| `col_clk` | out | 1 | Column clock, one strobe per read |
| `col_ren` | out | 1 | Column read enable |
| `col_we`, `col_wd` | out | 1 each | Column write enable and data, held low |
| `col_range_b` | out | 1 | Column range pin, held for the whole scan |
| `col_addr` | out | 4 | Column row address (`a3` to `a0`) |
| `col_dout`, `col_uflag` | in | 1 each | Column outputs |

### Scan

A scan starts on the rising `clk` edge that samples `start` high while `busy` is low. On that edge `col_ren` rises with `col_addr` at row 0, `col_range_b` takes `range_b`, and every result output is cleared. The read of row 0 runs from the rise of `col_ren`, which presets the column's load.

After W clock cycles, where W is `wait_a` or `wait_b` for the selected range, `col_clk` rises for one cycle. That strobe closes the read of the current row, and the column registers its decision about 2 ns later. `col_addr` steps to the next row on the same edge, so the next read starts from the preset that follows the strobe. The next strobe comes W cycles after the last one, so every read gets W × 20 ns from one rising edge of the column clock (or of `col_ren`) to the next.

`col_dout` and `col_uflag` are sampled on the `clk` edge that ends the strobe, 20 ns after its rising edge and well clear of the column's own register edge. Row k's bit goes to `data[k]`, an undefined row increments `undefined_count`, and the first undefined row of the scan sets `first_valid` and `first_address`. Later undefined rows leave `first_address` unchanged.

The strobe that closes row 15 is the 16th. On the edge that samples row 15, `col_ren` falls, `busy` falls and `done` rises, 16 × W + 1 cycles after the edge that took `start`. The results hold until the next scan starts or reset is asserted.

### Wait counts

| Range | Read time needed | Least wait, with the comparator's schematic | Default, timed with the comparator's schematic | Read window at the default |
|---|---|---|---|---|
| A | 30 ns | 2 cycles | 3 cycles | 60 ns |
| B | 100 ns | 5 cycles | 6 cycles | 120 ns |

The wait of the scan's range is read when the scan starts and again at every strobe, so it must be held stable during a scan. A wait of 0 or 1 is taken as 2, because the strobe needs one low cycle between reads. With the comparator's schematic the column's range A read time at ss is 37 ns, which the default of 3 cycles covers. With the extracted comparator at ss, a wait of 2 cycles in range A and a wait of 5 cycles in range B read wrong, and the worst range A read (94 ns) exceeds the 60 ns of the default.

### Reset

`rst_n` is sampled on the rising edge of `clk` and must be held low for at least one rising edge. A low `rst_n` ends any scan at that edge: `col_ren`, `col_clk`, `busy` and `done` go low, `col_addr` goes to row 0, and every result output is cleared. `start` is ignored while `rst_n` is low. The other inputs may be unknown during reset, and `range_b`, `wait_a`, `wait_b`, `col_dout` and `col_uflag` may stay unknown while the sequencer is idle.

### Column timing

`col_clk` and `col_addr` leave registers clocked by the same edge. The column must see the address change within 2 ns of the strobe's rising edge, before its load preset starts, so the two outputs must be routed with less than 2 ns of skew between them. `col_dout` and `col_uflag` must settle within 4 ns of the `clk` edge that raises the strobe, as the flow's constraints assume (the column gives them about 2 ns after the strobe). The other inputs have the same 4 ns budget. The first decision that the column registers after `ren` rises belongs to row 0.

### Verification

| Run | What it does | Result |
|---|---|---|
| `seq_bench` | Self-checking Icarus testbench of the sequencer against the column model: no undefined row, row 0, row 15, three rows, and reset in the middle of a scan, in both ranges at the default and the least waits; checks the bits, count, first address, scan length, strobe count and `ren` | 0 failures of 233 checks against the column model with its parameters from block runs at tt, and 0 against a behavioural stand-in of the column |
| `seq_reset` | Reset with known inputs, reset in a scan with every other input unknown, and release with `start` low, on the RTL and on the stock flow's synthesised netlist with the sky130_fd_sc_hd Verilog models | 0 unknown output bits on both |
| `seq_flow` | Stock OpenROAD flow on sky130hd (synthesis to route, 30 % core utilisation, 2888 um2 of cells), then OpenSTA on the routed design with its extracted parasitics at ss 100 C 1.60 V and ff -40 C 1.95 V with 5 % early and late derates | Setup slack 13.09 ns (slow) and 15.05 ns (fast), hold slack 0.48 ns (slow) and 0.11 ns (fast), 0 routing violations |

The planted fault `first_address_reload` loads the first address on every undefined row, and `seq_bench` reports 8 failures with it against the column model and against the stand-in. In a trial with the range B wait cut to 2 cycles (40 ns), the column model at tt flagged two more rows as undefined in one pattern and the testbench reported 2 failures. At 3 cycles it reported none, so at tt the testbench catches only reads far shorter than the least wait.

## Layout

The clamp, the mirror and the window comparator are drawn by one Magic script each (layout/), built by `make layouts`, and each passes DRC with no errors and matches its schematic in netgen LVS in its own configuration (signoff/clamp.toml, signoff/mirror.toml, signoff/comparator.toml). The mirror units form a common-centroid row with dummies at both ends, and each preamplifier pair of the comparator is interdigitated in common centroid. The reference string, write driver, access devices and logic are not drawn.

| Clamp | Mirror | Window comparator |
|---|---|---|
| ![clamp](pictures/clamp_layout.png) | ![mirror](pictures/mirror_layout.png) | ![comparator](pictures/comparator_layout.png) |

## Limits of use

The misuse bench applies inputs outside the rules above at every corner. The column then does the following.

| Case | What the column does |
|---|---|
| ren and we high together, wd 1, on an HRS row | The read takes precedence and no write is made; the HRS cell moves by less than 2 % and reads 0 |
| An HRS row read 5 ns after a SET of another row, its address applied 2 ns after we falls | The read waits for the write end; the HRS cell is not set and reads 0. With the address changed as we falls, the newly addressed HRS cell was partly set before its read at tt, ss and ff, though it still read 0 |
| Address change 25 ns into a read | That read alone is wrong; the reads before and after it are right |
| Reference current missing | A bias detector holds dout at 0 and raises uflag on every read |
| Bandgap voltage missing | No HRS read returns 1 |

Outside these cases the column is not specified. In particular, a free-running clk faster than the read period reads every cell as HRS or undefined, because each edge empties the load.
