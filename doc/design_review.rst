Design review
=============

The plan of the read path was reviewed twice before circuit work, and once more when its settling was reworked, against the specification alone. Each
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
     - A continuous-time PMOS preamplifier ahead of each StrongARM latch, with kick cancellation from clkb,
       cascodes on the input pair drains and capacitors on the cascode sources.
     - ``comparator`` bench, figure ``kick_mv`` (row ``comparator_kick``). Met at all five corners on the
       schematic, 0.05 to 0.89 mV, in ``signoff sim`` of 3e5d9de.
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
     - The sequencer drives the column clock as one strobe at the end of each wait, with the address stepped on
       the strobe's edge. The column model must still discharge its load on every clock edge so that a wrong
       connection fails its bench.
     - seq_bench (strobe count and reads at the least waits); against the column model once it is built.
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
   * - Power-up sets stored cells
     - powerup_b at ss: unbiased ramp sink, sl at 1.46 V snapped to vss by ren. 8 rows wrong.
     - Serious
     - Power-up reads as a missing bias: sl held low, keeper off.
     - ``powerup_a``, ``powerup_b``.
   * - Power-up sets the first addressed cell
     - powerup_even_reset_b at ss: bl at 0.74 V as ren rose set HRS row 0.
     - Serious
     - A missing bias also turns the follower off, holds bl low and closes the word lines.
     - ``powerup_even_reset_a``, ``_b``, ``_fast_a``, ``_fast_b``.
   * - Bad inputs
     - ren and we high together; a read 5 ns after a set; an address change in mid-read; reference current or
       bandgap missing.
     - Minor
     - Writes are ignored while ren is high; the write end holds a read back; a missing reference current or
       bandgap leaves BL low, so HRS cells read 0.
     - ``misuse`` bench at tt (rows ``misuse_*``).

Third review: a read that settles within its period
---------------------------------------------------

The load is now preset after each decision to a copy of the low tap, the two comparators are one window
comparator with small cascoded inputs, the clamp's Miller capacitor is 0.25 pF in range A with 0.45 pF switched
in for range B, and the bleed is doubled. This plan was reviewed by a reviewer with no part in it, working from
the specification and the changed plan, with small ngspice runs of a reduced read path.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 22 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The high boundary still depends on load settling
     - ss, 50 ns clock, R_L C of 20 ns: the preset releases about 8 ns after the edge and a 12.6 uA cell is still
       47 mV below V_hi at the next edge, so the high boundary sits about 14 % high (7.5 % at tt).
     - Serious
     - Not fixed yet. The load time constant must come down to about 11 ns at ss, or the high half needs a load
       of its own preset to a copy of V_hi.
     - ``bound_a`` at every corner. The schematic run without mismatch gives +5 to +10 % (listed in
       signoff/pending).
   * - The doubled bleed multiplies the mirror's ratio error
     - The A-leg ratio error applies to the cell current plus the bleed, so at the low boundary it counts
       (2.8 + 2.5)/2.8 = 1.89 times; with an A-leg sigma near 4.9 % at -40 C the low boundary's 3 sigma is 28 %.
     - Serious
     - Not fixed yet, and now larger. The mirror needs about four times the unit area or a unit out of weak
       inversion; the bleed stays doubled because the clamp's faster loop needs it for its margin with an open
       cell. The units went from L=1 to L=0.5 so that range B settles after an LRS row, and range B now carries a
       2 uA input bleed as well, so the B leg's error also counts on more than the cell current. In the clean-clone
       run of bc1247e the A-leg ratio spread to 0.167 to 0.240 (3 sigma) and the range B low boundary to 0.20 to
       1.00 uA.
     - ``mirror_ratio`` of the mirror's own configuration; ``bound_a`` and ``bound_b`` with 20 samples (listed
       in signoff/pending).
   * - The bleed copy on the load sits out of saturation
     - The copy's drain sits at V_lo (71 to 89 mV) while the bitline bleed sits at 0.2 V, so at ff and 100 C the
       copy carries about 10 % less and the low boundary drops 5 to 9 %.
     - Serious
     - Fixed. The copies sit on the legs' cascode sources near 1.4 V, two units a leg. The schematic's range A low
       boundary at ff moved from -18 % to +5 %.
     - ``bound_a`` and ``bound_b`` at ff and fs.
   * - The range B Miller switch could be off at -40 C
     - With the switch on the follower-gate plate (0.8 to 0.9 V) an nfet W=1 with 1.62 V on its gate is near
       off, so the 0.45 pF drops out in range B.
     - Serious if so
     - No change: the switch sits on the plate at the nulling resistor (about 0.5 V).
     - ``loop`` and ``clamp_loop`` in range B at ss and sf (margin 71.7 degrees or more at those corners on the
       extracted clamp).
   * - vpre errors
     - Each read draws about 10 fC from vpre; while ren is low R_L loads vpre, which rests near 72 to 78 mV, so
       the first read after ren starts up to 10 % below V_lo.
     - Minor
     - No change yet. At the 50 kOhm limit cell the first read keeps its margin; a larger decoupling capacitor
       or a reset and preset at ren would remove it.
     - ``readtime_a`` from idle (cases ``undefined_high`` and ``hrs_limit`` in mode 0).
   * - Low-tap offset near 8 mV
     - Pair sigma 2.07 mV and a W=2 L=0.5 latch input pair (8.3 mV over a gain of 4.7 at ff) give 8.1 mV at
       3 sigma before the latch's cross-coupled pair.
     - Minor
     - The measured offset decides. Larger latch inputs raise the kick, which needs the preamp's output common
       mode lowered first.
     - ``comparator_offset`` of the comparator's own configuration.
   * - The grounded-gate cascode is in triode at fs and ff
     - Preamp output common mode 0.376 V: the cascode has 76 mV across it at fs and 100 C against 178 mV of
       saturation voltage, so the kick isolation is lost hot.
     - Minor
     - The cascode of the steered high half stays in triode, and capacitors on the cascode sources (about
       100 fF in the high half, 50 fF in the low half) keep the kick off the load.
     - ``comparator`` bench, ``kick_mv`` at ff (0.89 mV) and fs (0.67 mV).
   * - Range B is slow after an LRS row
     - Crossover 3.3 to 4.6 MHz, so the clamp's closed-loop time constant is 35 to 48 ns; the cell starts about
       47 mV high after a 6.7 uA row.
     - Minor
     - Not fixed yet. The schematic run puts the range B low boundary 8 to 25 % high after a 30 kOhm row, from
       the clamp and from the mirror gate's recovery.
     - ``bound_b`` (listed in signoff/pending).
   * - The address must change before the load is preset
     - The reset starts six delays after the clock edge (1.9 ns at ff, 4.7 ns at ss); a word line that changes
       after the preset starts the read from the old row's charge.
     - Minor
     - A timing rule of the column: the address changes within 1 ns of the rising edge, as every bench drives it.
     - The column benches; to be stated in the datasheet.
   * - Headroom of both halves, recovery from a 1 V load, switch leakage, power-up and run time
     - Worked at the worst corners.
     - None found
     -
     - ``comparator``, ``startup``.
