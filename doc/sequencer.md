# Sequencer

The sequencer (`rtl/sequencer.sv`) reads all 16 rows of one column in a single scan and reports the read bits, the number of undefined cells and the first row that read undefined. It runs from one 20 ns clock (`clk`), holds `ren` high for the whole scan and drives the column's clock as one strobe at the end of each read. The column discharges and presets its load on every rising clock edge, so a free-running column clock would cut every read short.

## Ports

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

## Scan

A scan starts on the rising `clk` edge that samples `start` high while `busy` is low. On that edge `col_ren` rises with `col_addr` at row 0, `col_range_b` takes `range_b`, and every result output is cleared. The read of row 0 runs from the rise of `col_ren`, which presets the column's load.

After W clock cycles, where W is `wait_a` or `wait_b` for the selected range, `col_clk` rises for one cycle. That strobe closes the read of the current row, and the column registers its decision about 2 ns later. `col_addr` steps to the next row on the same edge, so the next read starts from the preset that follows the strobe. The next strobe comes W cycles after the last one, so every read gets W × 20 ns from one rising edge of the column clock (or of `col_ren`) to the next.

`col_dout` and `col_uflag` are sampled on the `clk` edge that ends the strobe, 20 ns after its rising edge and well clear of the column's own register edge. Row k's bit goes to `data[k]`, an undefined row increments `undefined_count`, and the first undefined row of the scan sets `first_valid` and `first_address`. Later undefined rows leave `first_address` unchanged.

The strobe that closes row 15 is the 16th. On the edge that samples row 15, `col_ren` falls, `busy` falls and `done` rises, 16 × W + 1 cycles after the edge that took `start`. The results hold until the next scan starts or reset is asserted.

## Wait counts

| Range | Read time needed | Least wait | Default | Read window at the default |
|---|---|---|---|---|
| A | 30 ns | 2 cycles | 3 cycles | 60 ns |
| B | 100 ns | 5 cycles | 6 cycles | 120 ns |

The wait of the scan's range is read when the scan starts and again at every strobe, so it must be held stable during a scan. A wait of 0 or 1 is taken as 2, because the strobe needs one low cycle between reads. Note that the column's read time row is not met in range A at ss (see the column's results), and the default of 3 cycles leaves room for that.

## Reset

`rst_n` is sampled on the rising edge of `clk` and must be held low for at least one rising edge. A low `rst_n` ends any scan at that edge: `col_ren`, `col_clk`, `busy` and `done` go low, `col_addr` goes to row 0, and every result output is cleared. `start` is ignored while `rst_n` is low. The other inputs may be unknown during reset, and `range_b`, `wait_a`, `wait_b`, `col_dout` and `col_uflag` may stay unknown while the sequencer is idle.

## Column timing

`col_clk` and `col_addr` leave registers clocked by the same edge. The column must see the address change within 2 ns of the strobe's rising edge, before its load preset starts, so the two outputs must be routed with less than 2 ns of skew between them. `col_dout` and `col_uflag` must settle within 4 ns of the `clk` edge that raises the strobe, as the flow's constraints assume (the column gives them about 2 ns after the strobe). The other inputs have the same 4 ns budget. The first decision that the column registers after `ren` rises belongs to row 0.

## Verification

| Run | What it does | Result |
|---|---|---|
| `seq_bench` | Self-checking Icarus testbench of the sequencer against the column model: no undefined row, row 0, row 15, three rows, and reset in the middle of a scan, in both ranges at the default and the least waits; checks the bits, count, first address, scan length, strobe count and `ren` | 0 failures of 233 checks against the column model with its parameters from block runs at tt, and 0 against a behavioural stand-in of the column |
| `seq_reset` | Reset with known inputs, reset in a scan with every other input unknown, and release with `start` low, on the RTL and on the stock flow's synthesised netlist with the sky130_fd_sc_hd Verilog models | 0 unknown output bits on both |
| `seq_flow` | Stock OpenROAD flow on sky130hd (synthesis to route, 30 % core utilisation, 2888 um2 of cells), then OpenSTA on the routed design with its extracted parasitics at ss 100 C 1.60 V and ff -40 C 1.95 V with 5 % early and late derates | Setup slack 13.09 ns (slow) and 15.05 ns (fast), hold slack 0.48 ns (slow) and 0.11 ns (fast), 0 routing violations |

The planted fault `first_address_reload` loads the first address on every undefined row, and `seq_bench` reports 8 failures with it against the column model and against the stand-in. In a trial with the range B wait cut to 2 cycles (40 ns), the column model at tt flagged two more rows as undefined in one pattern and the testbench reported 2 failures. At 3 cycles it reported none, so at tt the testbench catches only reads far shorter than the least wait.
