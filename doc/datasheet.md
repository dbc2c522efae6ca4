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
| int0 to int15 | analog | Bottom terminal of each access device, to the cell of that row |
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
| Read time at ss, 1.62 V, -40 C (limit 30 and 100 ns) | see Characteristics | see Characteristics | readtime_a, readtime_b |
| Read period used by the pattern reads at every corner (1.62, 1.8 and 1.98 V) | 50 ns | 100 ns | read_a, read_b |
| Address change after the ending edge | within 2 ns | within 2 ns | misuse |

## Writing

A write takes we high with ren low. wd selects SET (1) or RESET (0). The write driver slews sl and bl, so the cells of the other rows, whose nodes float, are not disturbed. Every write ends with bl held at vss for 5 to 10 ns before the clamp takes bl back. After a RESET, sl is left on a weak ramp sink until the next read or write.

| Write timing | Range A | Range B | Run |
|---|---|---|---|
| we high time used by the pattern writes at every corner | 100 ns | 300 ns | read_a, read_b |
| Write period used by the pattern writes | 200 ns | 500 ns | read_a, read_b |
| we falling to ren rising after a RESET (write-to-read time) | 125 ns | 225 ns | read_a, read_b (row 0 read after the reset of row 15) |
| we falling to ren rising after a SET | 5 ns | not run | misuse (an HRS row read right after a SET of another row) |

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

SUMMARY

## Limits of use

The misuse bench applies inputs outside the rules above at every corner. The column then does the following.

| Case | What the column does |
|---|---|
| ren and we high together, wd 1, on an HRS row | The read takes precedence and no write is made; the HRS cell moves by less than 2 % and reads 0 |
| An HRS row read 5 ns after a SET of another row | The read waits for the write end; the HRS cell is not set and reads 0 |
| Address change 25 ns into a read | That read alone is wrong; the reads before and after it are right |
| Reference current missing | A bias detector holds dout at 0 and raises uflag on every read |
| Bandgap voltage missing | No HRS read returns 1 |

Outside these cases the column is not specified. In particular, a free-running clk faster than the read period reads every cell as HRS or undefined, because each edge empties the load.
