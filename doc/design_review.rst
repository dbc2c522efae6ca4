Design review
=============

The plan of the read path was reviewed twice before circuit work, against the specification alone. Each
finding below was worked as a concrete case. The table gives the fix that the design carries and the test
or run that now covers it. A case that no run covers yet says so, with the reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - StrongARM kickback on the load node
     - Any read. A large PMOS latch pair throws 24 to 60 fC onto the undecoupled load node, lifting it 0.2 to
       0.6 V against V_lo of 71 to 89 mV.
     - Serious
     - A continuous-time PMOS preamplifier ahead of each StrongARM latch, with kick cancellation from clkb.
     - ``comparator`` bench, figure ``kick_mv`` (row ``comparator_kick``). Met at tt, ss and sf, missed at ff
       and fs (listed in signoff/pending).
   * - Load node keeps the previous row's voltage
     - read_a at ss, an LRS row followed by an HRS row at 50 ns.
     - Serious
     - A reset pulse after each rising clock edge, once the output registers have taken the decision.
     - read_a and read_b read the rows in order, so every LRS row is followed by an HRS row. The bound and
       readtime benches read a row of the opposite state first.
   * - SET starved by the follower access device at 1.62 V
     - Write phase of read_a at ss and sf: the cell stalls at 20 to 80 kOhm.
     - Serious
     - The bench cell completes SET within 200 ns at 0.6 V and -40 C; access devices of W=7.
     - ``cell`` bench (``set_time_ns`` at the ss corner); read_a and read_b print every cell's resistance
       after writing.
   * - Loop margin and bitline float at low cell current
     - Range A with an open cell: the bitline pole falls below the crossover; leakage lifts BL.
     - Serious
     - Bleed sink on BL (1.26 uA in A, 0.252 uA in B) with its copy removed at the load node.
     - ``loop`` bench from an open cell to 5 kOhm in both ranges; ``vcell`` prints the open-cell point
       (``vcell_open_mv``).
   * - Range A read time at the state limits
     - readtime_a at ss for a 50 kOhm cell.
     - Serious
     - Bleed for mirror speed, load reset, and ``read_time_ns`` taken as the worst over the written states and
       the state limits (see the second review, case 2).
     - ``readtime_a`` prints each case; the row takes the worst.
   * - Leakage of the BL write switch moves the range B low boundary
     - ff, 100 C, a minimum-length 10 um PMOS leaks about 60 nA into BL.
     - Serious
     - The BL-to-vdd PMOS is W=8 L=0.35; a run at ff and 100 C gave a few pA at 0.2 V on BL.
     - ``bound_b`` at ff and fs, with the write driver and all 16 access devices on BL.
   * - A read right after a SET disturbs the next row
     - A SET leaves BL near vdd; a read raised early puts 1.3 V on an HRS cell.
     - Minor
     - Every write ends with BL at vss for 5 to 10 ns before the clamp takes BL back, and a read asked for
       in that time waits with its word line off.
     - ``misuse`` bench (row ``misuse_read_after_set``): row 0 is set and the HRS row 1 is read 5 ns after we
       falls. The clamp needs about 150 ns to bring BL back to 0.2 V after a write (listed in signoff/pending).
   * - sf and fs skewed the other way in the kit's model files
     - The planned sf corner at 100 C was not the slow NMOS hot case.
     - Serious for coverage
     - sf runs at -40 C, fs at 100 C.
     - The locked corners.
   * - CI time of ramped boundary benches
     - 200 boundary samples of about 380 clocks each.
     - Minor
     - Each boundary is a bisection inside one ngspice run; the cell is altered in place, so the netlist is
       expanded once per sample.
     - CI time printed by ``.ci/run``: 86 minutes on 8 cores in the last clean-clone run, against the aim of 30 (listed in signoff/pending).
   * - Smaller systematic errors
     - iref copy without cascode, 0.35 um units, B leg dumping current in range A, uflag glitch, load swing.
     - Minor
     - Cascoded iref copy, 0.69 um units, idle leg parked off, output registers clocked after both latches
       decide, preamp recovery from 1.1 V.
     - ``comparator`` bench (recovery cases), bound_a and bound_b at every corner, power, read_a.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The load is discharged on every clock edge, so wait cycles of the sequencer give no extra read time
     - Range B at ss with a five-cycle wait at 20 ns: the load charges for 16 ns only and LRS or undefined
       cells read low.
     - Serious
     - Not built yet. The sequencer must drive the column clock as one strobe at the end of each wait, and the
       column model must discharge its load on every clock edge so that a wrong connection fails its bench.
     - Listed in signoff/pending under ``sequencer``.
   * - The read time row uses easy cells
     - A 50 kOhm cell in range A needs about 31 ns on the plan's figures while the row prints 23 ns.
     - Serious
     - ``read_time_ns`` is the worst over the written states and the state limits (10, 25, 50 and 100 kOhm,
       five times those in range B), each read from idle and after a row of the opposite state.
     - ``readtime_a`` and ``readtime_b``.
   * - No run judges the pattern read or read time with the core extracted
     - Layout adds some 80 fF to the load node; the schematic bench still passes.
     - Serious
     - Not built yet. read_a, read_b, readtime_a and readtime_b must take the extracted clamp, mirror and
       comparator netlists once they are drawn.
     - Listed in signoff/pending under the three layouts.
   * - Boundary benches fix no read period and miss load settling
     - Range A at ss reading every 50 ns: the load reaches 92 % of its value and both boundaries rise 9 %.
     - Serious
     - ``bound_a`` reads at 50 ns and ``bound_b`` at 100 ns, each decision after a row of the opposite state,
       so settling is inside the measured boundary.
     - ``bound_a`` and ``bound_b``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Writes disturb the floating cell nodes of the other rows
     - read_a at tt: HRS rows read 26 kOhm after the writes that followed them, and an undefined row read HRS.
     - Serious
     - After a reset SL falls on a weak ramp sink, SL rises and BL rises at a slew set by a Miller capacitor.
     - read_a and read_b (every row's resistance after all writes).
   * - The bias does not start at power-up
     - startup at tt: with a cascoded bleed-bias copy, the cascode bias needed the bleed bias and the bleed bias
       needed the cascode bias, so the read path stayed at zero current.
     - Serious
     - The bleed-bias copy has no cascode.
     - ``startup`` in both ranges at every corner.
   * - Bad inputs
     - ren and we high together; a read 5 ns after a set; an address change in mid-read; reference current or
       bandgap missing.
     - Minor
     - Writes are ignored while ren is high; the write end holds a read back; a missing reference current or
       bandgap leaves BL low, so HRS cells read 0.
     - ``misuse`` bench at tt (rows ``misuse_*``).
