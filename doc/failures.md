# Design failures

Each entry is a failure met while building the column, with its cause and the fix that the design now carries.

## Column

**Writes disturbed the cells of other rows.** In the first pattern read at tt, every row written 0 except the last read 26 kOhm instead of about 430 kOhm, and later an undefined row written 1 read HRS. Each access device leaves its cell node floating while its word line is off. During a reset the source line rises to vdd and the floating nodes follow it through their cells. When the source line then fell in under a nanosecond, the nodes of HRS rows stayed high and their cells saw up to 1.5 V in the set direction. The rising edge did the same in the reset direction to undefined cells, which the bench cell resets in under a nanosecond. The source line now falls on a weak ramp sink after a reset (about 4 uA in range B and 16 uA in range A) and its strong pull-down stays off until the next read or write. Both the source line and the bitline now rise at a slew set by a Miller capacitor on the gate of their PMOS driver.

**Tying BL to SL and turning every row on did not stop the disturb.** An earlier fix raised BL to meet SL after a reset and turned every word line on before both fell. The NMOS access devices cannot pull a node near vdd down while BL is also near vdd, so the nodes stayed high as SL fell, and the word lines rising coupled them 0.5 V above SL. That sequence was removed in favour of the slewed drivers.

**The ramp after a reset was too slow in range B.** The sink of 1 uA took over 200 ns on a source line of some 360 fF, so the next write snapped it down from 1.2 V. The sink is now 4 uA in range B.

**The slewed reset stopped ngspice.** With the source line rising at 10 mV/ns, the reset of the selected LRS cell ended the run with "Timestep too small" when the cell snapped from 87 uA to 6 uA. The bench cell's reset was 300 times faster than needed and abrupt.

**The bias did not start at power-up.** The cascode bias of the reference came from a sink on the bleed bias, and the bleed bias came through a copy cascoded by that same bias, so the loop rested at zero current when vdd ramped. The bleed-bias copy has no cascode now.

**A read right after a write cut the write end short.** The follower-off signal was gated by ren, so a read asked for 5 ns after we fell gave bl back to the clamp while it was still near vdd. The write end now runs to its end and the word line of the read waits for it.

**The cell's reset stopped ngspice.** The slewed reset made the bench cell snap in a way that ngspice could not follow with trapezoidal integration, even after the cell's reset was made slower and smoother. Gear integration is set for every simulation in the configuration.

**The load did not settle within a 50 ns read.** bound_a at tt put both range A boundaries 31 % and 64 % high. An AC run on the read path gave 241 fF on the load node, 187 fF of it the two comparator inputs, so R_L C was 35 ns. The load is now preset after each decision to vpre, a copy of the low tap, so the low decision follows the sign of the load's motion. The two comparators became one window comparator whose low half has a 16 um2 pfet_01v8 pair and whose high half has a 4 um2 lvt pair, both cascoded, which brought the node to 129 fF (18 ns at tt).

**The clamp took 30 ns or more to bring bl back after a row change.** After a 6 kOhm row, bl stood 19 % high 5 ns into the next read and still 4 % high 48 ns later. The loop gain had a plateau just under 0 dB from 10 to 60 MHz, because the nulling resistor's zero (19 kOhm and 1 pF, about 8 MHz) sat below the crossover, so the closed loop kept a slow pole near that zero. The Miller capacitor is now 0.25 pF in range A, with 0.45 pF switched in for range B, and the bleed is doubled so that the bitline pole of an open cell stays above the faster crossover. bl is now within 1.7 % 20 ns after the row change at ss.

**The load jumped up 10 ns after every preset that followed an LRS read.** With the low preamp's pair body on its tail, the n-well moved with the tail. An LRS read holds the load near 0.9 V, which turns the load side of the pair off. At the preset the tail and its well fell 0.34 V and then recovered over 10 ns, which coupled a 57 mV bump onto the load and put the low boundary 18 to 21 % low. The pair bodies are now at vdd, and the bump is gone.

**The legs' cascode source collapsed between reads.** With both bleed copies moved onto the legs' cascode sources, an idle or HRS read left the cascode with no current, its source node fell from about 1.2 V to 0.45 V, and the next read waited for the leg to charge it again. readtime_a at ss reached 67 ns. Half a copy unit now sits on the load instead, so the active cascode keeps about 0.13 uA.

**Larger latch inputs broke the register timing at ss.** Latch inputs of 4 um2 met the low-tap offset at tt, but the latch then took 5 ns at 2 mV of overdrive at ss, after the register clock, and bound_a at ss read a 1.6 uA cell as undefined. The inputs are back to 1 um2 and the offset row is listed.

**The drawn comparator's latch is slow.** In the column with the extracted comparator, uflag was registered while lo was still falling, so every boundary search failed to bracket. The comparator bench gave 3.2 ns at tt and 11.4 ns at ss for a 2 mV decision, against 1.0 and 4.5 ns on the schematic. The latch devices stood in one row 5 um apart, and each latch node ran along some 40 um of channel track between vss shields, which put 17 fF of wiring on nodes whose devices carry a few femtofarads. Each StrongARM core is now one block of pfets over nfets, with its cross-coupled pairs beside the axis and lat_p and lat_n as mirror images on one short track, and the SR latch with its output inverters is a block of the same kind. The latch nodes now carry 6.7 fF of wiring and q and qb 6.9 fF. delay_ns of the comparator bench went from 11.4 to 5.9 ns at ss, and the extracted comparator now meets its offset row (-7.76 to +7.42 mV, 3 sigma of 20 samples at tt, `signoff run signoff/comparator.toml`). In the column it is still too slow at ss and fs. With the extracted comparator, `signoff sim` gave readtime_a at ss 88 ns (43 ns with the schematic), read_b 2 wrong rows at ss and 5 at fs (0 with the schematic in runs of the same revision), read_a 0 at ss, and the comparator bench at ss one wrong decision at 0.7 mV, on the first edge after a 1.1 V input. The column benches take the comparator's schematic.

**A load of its own for the high half slowed the mirror.** With one load preset to the low tap, a read near the high boundary climbs from V_lo to V_hi with R_L C near 20 ns at ss, so the range A high boundary came out 12 to 25 % high in the 20-sample runs. A second pair of mirror legs fed a second load for the high half, emptied with the first and preset to a copy of the upper tap. In scratch runs with the drawn clamp and mirror (tt, no mismatch) the high boundary came to 12.9 uA against 13.7 uA before. The second B leg added 40 um2 of gate to the mirror input, and readtime_b at ss rose from 90 to 120 ns. With range B kept on one load through a select switch, readtime_a at ss still rose from 43 to 55 ns, readtime_b came to 102 ns, and read_b at fs read five HRS rows after LRS rows as undefined, because bl was still 18 % high when those reads ended. The change was taken out, and the high decision waits for the load as before.

**The preset copies sagged while the column was idle.** The preset switch was held on while ren was low, so R_L loaded vpre and the first read after an idle time started 3 to 10 % under V_lo. The first preset now comes with ren, as a pulse four delay cells long, and the load is left alone while ren is low. With a pulse two cells long, readtime_b at ss rose from 90 to 102 ns for the 250 kOhm limit cell read from idle.

**sl is kicked above vdd at the end of a reset.** The gate pull-up of the slewed sl driver turns its PMOS off in well under a nanosecond, and the Miller capacitor couples that gate step onto sl: the pattern read reached 2.18 V at tt and 2.10 V at ss, where vdd is 1.62 V. Weak gate pull-ups (W=0.42, L=1) on both drivers brought the kick down to 19 mV at ff, but then bl stayed high for some 20 ns after a SET, and an HRS row read 5 ns after a SET of another row was set itself at every corner (misuse_read_after_set 98 to 99 %). The pull-ups are back at W=1, L=0.15. Instead, a keeper PMOS (W=8) on sl is now turned on when a reset ends with ren low, and holds sl at vdd until the write end is over (16 delay cells), so the charge that the rising gate couples through the Miller capacitor goes to vdd. Only the keeper's own gate charge reaches sl when it lets go, and sl then falls on the ramp sink as before. In scratch runs of the first four range B writes at sf, a weak pull-up on the sl driver alone still lifted sl 281 mV above vdd, because the gate current it couples onto sl (about 7 uA) exceeds the 4 uA ramp sink, and a W=4 keeper behind a W=1, L=0.5 pull-up let go before the gate was up (135 mV).

**sl and bl dipped under vss at the start of writes.** It had two causes. At the start of a SET after a reset, wdl settles about 0.3 ns after wr rises, so slh pulsed high for that time. Each time slh rose, the sl driver's gate fell about 0.7 V at once, because the switch shares its charge with the channel of the long sink device below it, and sl, released by sll at the same moment, followed through the Miller capacitor to -0.22 V at tt. slh now waits for the second delay cell of the write, and sll lets go one cell after slh rises, so the gate's first drop happens while sl is still held. blh did the same to bl at the start of a reset after a SET (-101 mV in read_b at ff), and it is gated the same way, with bll letting go one cell after blh rises.

**An HRS row after an LRS row read 1 at sf.** In range B at sf, and in range A at sf in one run, the register kept the 1 of the LRS row although the comparator's high output had fallen 2.7 ns before the register clock, in a run that saved those nodes. The outcome changes with the integration step (1 or 0.5 ns), the bench cell's capacitor and the write drivers' gate pull-ups, so the cause is not found yet. read_b read every row right at every corner in the run of 7b33d4c. With the L=0.5 mirror units (da5279a), read_a at sf read row 9 (475 kOhm after a 4 kOhm row) as 1, although bl had settled to 0.200 V 20 ns before the edge, and with the comparator's cascode-source capacitors added (one run, d50fe2e merged onto da5279a) it read every row right. In the clean-clone run of c1da9d3, which changed the write control's ramp gate and added 50 fF on the static bias-detector node, read_b read every row right at every corner, so the row is met, though the cause of the earlier misses is still not found.

**With the reference current missing, HRS reads returned 1 at ff and fs.** The bench takes iref away and leaves the 100 MOhm of its source, so the bias falls to about 1/200 of its value. The load and both taps then sit within 2 mV of vss, the preamps have no tail current, and the latches decided on their own history (2 of 6 HRS reads returned 1 at ff). A bias detector now sits in the reference block: four vbnb units sink about 1 uA against a keeper of four W=0.42 L=20 PMOS in series (70 to 240 nA over the corners), so its node rises only when iref is missing. The read path then holds dout at 0 and raises uflag.

**A power-up set the stored cells.** A written checkerboard, powered up from 0 V in 1 us with ren raised at the top of the ramp and no write, read 8 rows wrong in range B at ss and 6 at sf, and 6 in range A at ss (signoff sim of powerup_b and powerup_a on the circuit before the fix, with the write latch started at 0 and the write-end delay cells at 1). vbnb stays near 0 V until vdd passes about 1.2 V, so the ramp sink on sl had no current, and the keeper conducted while its gate lagged the supply and while the delay cells still held 1. sl rose to 1.46 V, the floating cell nodes followed it through their cells, and when ren turned on the strong pull-down every HRS cell saw a set pulse (N_disc up to 46 times its stored value). Without the start states the latch came up at 1 at ss, which holds sl, and at 0 at sf, where the Miller capacitor and the driver wells alone lifted sl to 0.8 V and moved the HRS cells by a factor of 7. The bias detector now has 50 fF from vdd to its output, so it reports a missing bias from the start of a power-up until vbnb pulls it down, and the write control treats a missing bias as it treats a read: the ramp state is off, sl stays on its strong pull-down and the keeper is off. sl still rises to about 0.57 V at ss and sf while vdd passes 1 V, where the PMOS devices begin to conduct before the logic can raise the pull-down's gate, and is pulled to vss within 40 ns. With the same start states every row reads right in both ranges at all five corners, and no cell moves by more than 0.02 %, in signoff sim of the fixed circuit. A run of powerup_b at ss with the step halved to 0.25 ns gave the same reads.

**A power-up set the cell that the first read addressed.** With the checkerboard of the other phase, so that row 0, which ren addresses first, holds an HRS cell, and the write-end delay cells started at 0, a power-up with no write read row 0 as 1 in both ranges at ss, after 1 us and 100 ns ramps (signoff sim of the new benches on a worktree of 7505624: N_disc of row 0 multiplied by 28.8 and 10.1 in range A, 112 and 94.7 in range B). In a plain ngspice run of the range B deck at ff with the supply on for 1 us, off for 1 us and back in 100 ns, row 0 read 1 too (N_disc times 170). Until vbnb starts, the clamp's bleed sinks carry no current, the follower can only pull bl up, and the write end lets go of bl once its delay cells have flushed, so bl rose with the supply and stood at 0.67 to 0.76 V as ren rose. The decoder then opened row 0 onto that charge, a set pulse of a few nanoseconds. The earlier power-up repair held sl but neither bl nor the word lines. The follower-off signal of the write control now also takes the bias detector's output, so while the bias is missing the follower is off, bl is held on the write end's pull-down and no word line opens for a read. The same runs on the mended circuit read every row right, bl stood under 0.4 mV as ren rose, and no cell moved by more than 0.03 %; the ss runs of both ranges and ramps, the 100 ns runs at sf and range B at ff, and the supply drop at ff. The first version of the benches started the delay cells at 1, as the benches of the first phase do, and showed nothing at ss, because the write end then held bl until the cells had flushed late in the ramp (0.16 to 0.22 V as ren rose). At the nominal read period the range A run with the 100 ns ramp read the undefined row 3 unflagged in the judged scan, which fell within the 2 us that the read path may take to settle after the supply arrives, so the benches of this phase read at twice the nominal period.

## Tools and benches

**dlygate4sd3_1 stops ngspice at ss and -40 C.** The kit's pfet_01v8_hvt bin inside that cell fails BSIM4's parameter check there. The delay chains use clkdlybuf4s50_1.

**xschem wrote a commented-out subcircuit.** With two --tcl options only the last is kept. The Makefile passes both settings in one.

**One W=20 bias diode mirrored badly into W=2 units.** The narrow-width effect left each W=2 L=8 copy at 0.19 to 0.22 uA instead of 0.252 uA. The bleed bias diode is ten separate W=2 L=8 units.

**Measurement bugs.** The read-time search counted from a clock pulse placed 20 ns before ren, so every idle read time read 20 ns long; this was seen while writing its known-answer test. The power-up settle time was the edge of the last wrong read instead of the next edge, which its known-answer test caught. The boundary search had its two start values swapped, which a first run showed as an unbracketed boundary. The power-up bench first judged the comparator taps continuously, so the kick of every clock edge kept them outside 1 % for good; they are now sampled just before each edge, where the latches use them. Each is mended in the bench.

**Column runs were slow.** ngspice takes the transient step as the largest step, so 0.1 ns steps made a 3 us pattern read take five minutes. The benches step at 1 ns, which moved the load node by 0.3 mV in a test read. alterparam with reset expands the whole netlist again (15 s for the column), so searches alter the cell resistors and clock sources in place.

**Labels placed on other devices' pins merged nets in a schematic.** Two new cascodes were placed where two load resistors already stood, so their labels touched the resistors' pins and xschem exited with code 10. The Makefile caught the exit code. The devices were moved to free places.

**The read-time fake counted the word line's kick.** On the two-row slice the fake read path sensed every current into bl, including the charge that the rising word line couples through the access device. Its filter then started 57 mV below zero and read times from idle came out 1 to 1.5 ns late. The fake now clips the sensed current at zero.

**CI took 50 minutes.** Three ways to shorten the boundary and read-time runs moved their figures and were not taken. With KLU in place of the default solver, a bound_b sample at ss took 20 % less time, but its range B low boundary moved from 0.376 to 0.497 uA (revision 9deab2f, without mismatch). Ending each boundary run 0.35 periods earlier, with the largest step kept at what ngspice took for the longer run, left the range A figures at ss unchanged, but in range B at ss a 395 kOhm cell after the 30 kOhm row read 1 in a run ending at 246 ns and right in one ending at 290 ns, so the decision hung on the step sequence. That range B decision was the settling fault that the mirror now mends (see the range B low boundary below). The trapezoidal rule in the read-time slice read an HRS cell from idle wrong even at two periods at ss, where gear reads it right after 7 ns. The read-time search now reads each case at the worst time found so far and bisects only the cases that are wrong there. At tt it made 36 runs instead of 84, with the same worst (40 ns) and written-state (28 ns) figures, and readtime_a at ss took about 8 minutes beside seven other runs, against about 13 in the clean-clone run of 8878a8a.

**CI did not finish within two hours.** The clean-clone run of cebfb0b, which added the twenty power-up runs of the checkerboard's other phase (8 to 14 minutes each beside other runs), was stopped after 7200 s while signoff was still in its spec check; before that change the run took 58 minutes on 8 cores here and 69 minutes on the CI machine. A column deck spends about three quarters of its time evaluating some thousand transistors and most of the rest factoring and solving the matrix. With KLU in place of the default sparse solver, signoff sim gave the same time steps and figures in the range A even-reset power-up deck at tt and the range B 100 ns deck at ss, the same four boundaries to five digits at tt and ss without mismatch, the same settling times in the start-up bench at tt, the same reads and rail excursion in read_b at ss, and the same reads in the misuse bench at tt, with its tiny cell moves within 5 %. The power-up decks took about a quarter less time. The power-up, pattern, misuse, start-up and boundary decks now use KLU; the read-time slice was not tried. Device bypass as well ran the power-up deck 2.8 times faster with the same figures, but in read_b at ss the SET of row 0 then left the cell in HRS, so bypass was not taken. On the old deck the start-up bench's range A run at tt had not ended within its 10 minutes beside nine other runs, so that bench's time-out is now 20 minutes. With no save list ngspice also kept every node of the column at every step; the boundary, read-time, pattern, start-up and misuse decks now save only the vectors that their measures read, which took a bound_a sample at tt a fifth less time with the same boundaries. Run times on this machine vary from day to day by a factor of two or more, so only runs made on the same day are compared: at tt, with eight samples side by side, a bound_a sample took 85 s on 120e891 and 134 s on c1da9d3 a few minutes later, and in one batch of seven runs read_a took 572 s against 862 s and powerup_a 425 s against 574 s, where the clean-clone run of c1da9d3 had spent about 35 s of CPU time on a boundary sample. A boundary run now halts at its first time point after the outputs are read (ngspice's stop), which leaves out the falling clock edge that follows; up to the halt each run keeps the step sequence of a whole run. A nominal bound_a run at tt took 18 % fewer time points and 15 % fewer Newton iterations with the same boundaries, and signoff sim of bound_a and bound_b at tt and ss gave every boundary of the 80 samples as before, the samples not bracketed included. Ending each run 0.15 periods earlier instead, with the outputs read a tenth of a period sooner and the largest step kept, moved the range A low boundary of 3 of 20 samples at tt by one bisection step, because near the boundary the low decision resolves late; it was not taken. Device bypass in the boundary slice took a tenth less time in one sample at tt and moved its range A low boundary by one step, and was not taken either. The runs also start in the order of the specification rows, so the long power-up runs now come before the short comparator and cell runs. KLU was compared only at tt and ss in the boundary slice; at sf it moves the range B low boundary without mismatch by one bisection step, from 0.634 to 0.654 uA (signoff sim of bound_b on 1bf784b with and without KLU, and on c1da9d3), which took the model bench's sf figure from 3.96 to 6.89 % in the clean-clone run of 1bf784b. A decision that the solver's rounding can turn is not a settled figure with either solver; KLU stays, because the run time is short of its limit without it. That clean-clone run took 7276 s here, 76 s over the CI machine's limit, with every core busy through the whole spec check.

**The power-up run stalled near 77 ns of the supply ramp.** With gear integration at tt, and with the trapezoidal rule at tt, ss and sf, ngspice cut its step to some 1e-17 s at one time point and got no further. The bench's reference sink was an ideal current source, so at the start of the ramp it held iref at -31 V, and every PMOS gate on iref stayed about 30 V below its source while vdd rose. Near 76 ns the reference cascode turned on and iref began to rise by some 17 V in 3 ns, which coupled the drains of the iref copies (ref1, str1, pre1) 0.8 V above vdd. Whether ngspice got through this depended on its step sequence rather than on the mirror. At tt in range A with the extracted mirror, runs of the first 77, 80, 100 and 120 ns ended in 9 to 11 s while runs of 78 and 79 ns had not ended after 90 and 60 s, and the schematic mirror went through the same jump of iref. The extracted mirror itself matches its schematic device for device, and its dummies have every terminal on vdd. The harness's sink now copies the current of its ideal source and loses it within some 50 mV of vss, as a transistor sink does. iref is then carried up by the ramp on its gate capacitance and pulled down to its operating point afterwards, and the power-up bench is back on gear integration. The boundary slice still integrates by the trapezoidal rule, which runs 30 % faster with boundaries within 0.1 % of gear in four samples. The read-time slice stays on gear, because its read times moved by up to 30 ns under trapezoidal integration with a 5 ns step.

**The bench cell's reset stopped the pattern write at ff.** read_a at ff ended with too small a time step during a reset, at 714 ns in one run and 315 ns in another. A 10 fF capacitor on the cell's oxide node, in place of 5 fF, moved the stop to a later reset; gmin, maxord 2, 50 Newton iterations a step and 20 fF did not help. A 0.5 ns step took the whole range A pattern through at ff, so both pattern benches step at 0.5 ns.

## Cell

**State not pinned at the transient's operating point.** OpenVAF's analysis("static") is false in the operating point that ngspice runs before a transient, so a biased cell drifted at t = 0. The pin is keyed on the simulation time instead.

**SET stalled near 5.5 kOhm at 0.6 V and -40 C.** In LRS the series line takes most of the voltage, so the oxide field collapsed. A larger filament thermal resistance lets Joule heating finish the SET.

**Undefined cells moved about 25 % over temperature.** The Schottky barrier's thermal activation caused it. A disc mobility falling with temperature brings them to 35 to 39 kOhm.

## Clamp and mirror

**OTA input pair in triode.** With a 5 uA lvt pair and a standard NMOS load, the pair's drain-source voltage was 0.1 to 0.2 V and the offset 3 to 40 mV. The pair's body is tied to vdd and the load is nfet_01v8_lvt.

**Range B offset.** Keeping the output stage at full current in range B gave up to 40 mV of offset at fs. The output stage current now follows the tail.

**Range B phase margin.** A nulling resistor below 1/gm of the output stage at its range B current put a right-half-plane zero in, for 52 degrees at ff. It is now about 19 kOhm.

**The range B low boundary was not found at fs.** In the clean-clone run of 8878a8a all 20 fs samples of bound_b read every cell undefined down to the bottom of the search, and `signoff sim` without mismatch did the same down to 0.35 uA. The search reads the boundary cell right after a 30 kOhm row. In a scratch run at fs with a 0.56 uA cell, fd sat at 0.767 V under the 6.7 uA of the 30 kOhm row and had to rise to 0.897 V for the new cell. The input diode charges the 0.7 pF of its own gate and of the B gate with its excess current, and the B leg copies that current into the load after its preset, so the load rose to 0.34 V 20 ns into the read. It then fell with a time constant of 30 to 35 ns (the load node's pole is at 5.3 MHz at fs and 6.1 MHz at tt) and still stood 21.7 mV above V_lo at the clock edge, against 7.9 mV below V_lo when the same cell was read twice. bl overshot to 0.254 V and was still 0.220 V at the edge, because the range B loop crosses over at only 2.7 MHz at fs, but that added little. At tt the same residual was 11.6 mV, which put the low boundary at 0.494 uA. With the same row read twice, the boundary sits at 0.58 uA at fs and 0.57 uA at tt, so the ratios are right and only the settling after a large current is wrong. Four changes were tried in scratch runs at fs without mismatch, the last of which is kept:

| Change | Low boundary at fs | Residual at the edge | Kept |
|---|---|---|---|
| Range B OTA at its range A tail and source current | not found | 0.097 V on the load against 0.104 V | no, the clamp is not the main part |
| The range A bleed (10 units) on bl in range B, with 8 more copies on xb | 0.535 uA, 0.405 uA with 7.5 copies | 13.0 mV with 7.5 copies | no, see below |
| 8 units sunk from fd through a range B switch, with 8 more copies on xb | 0.457 uA | 14.8 mV | no, not enough alone |
| Mirror units at L=0.5 with those 8 fd units | 0.516 uA | 5.2 mV (tt -2.8 mV, ss -4.2 mV) | yes |

The bleed units on bl work at 0.2 V and carry about 4 % less than copies at about 1 V on xb, so the range A bleed in range B moved the static boundary up by 0.07 to 0.09 uA (13 to 16 %), and with 7.5 copies to balance it the fs boundary fell to 0.405 uA. The units sunk from fd sit near 0.9 V, close to xb, and left the static boundary within 4 % of the old one. The mirror units are now W=8 L=0.5, which halves the gate charge on fd and gateb, and 8 bleed units draw 2 uA through the input in range B alone, so at fs the gate moves 74 mV instead of 130 mV and has settled 50 ns into the read. The shorter units move the static boundary 3 to 7 % down. With the extracted mirror, `signoff sim` without mismatch gives 0.500 and 2.675 uA at fs, 0.595 and 2.583 uA at tt and 0.598 and 2.709 uA at ss. The cost is matching: mirror_ratio_a at tt went from a 3 sigma of 0.177 to 0.223 to 0.167 to 0.240 (mean 0.2035), and the B leg's ratio error now applies to the cell current plus 2.5 uA of bleed at the range B low boundary. In 20 samples at fs, 17 searches found the low boundary (0.433 to 0.653 uA, mean 0.525 uA) and three read undefined down to 0.34 uA, and those three have high boundaries of 2.27 to 2.41 uA.

## Comparator

**Latch kick above 1 mV.** Common-mode kick from the latch reached the preamp outputs and coupled back through the input pair. Off NMOS overlap capacitors driven from clkb cancel most of it at tt, ss and sf. At ff and fs the fully steered preamp drain pushed the input device into triode and the kick reached 4.5 to 5 mV (see the window comparator below).

**Preamp gain of 2 to 3.** The lvt input device reaches only 17 to 20 per volt of gm/Id, so resistor loads cap the gain near gm/Id times the output voltage. The outputs were raised to about 0.32 V for a gain of 5.35 at tt.

**Kick through the new small preamp inputs.** With the load node no longer loaded by 190 fF, the first window comparator kicked the bench's load node by 35 mV at tt and 75 mV at ff. Grounded-gate lvt cascodes on the input pair drains and the pair bodies at vdd brought it to 0.2 mV at tt and 3.2 mV at ff.

**The steered high half carried the kick at ff and fs.** With the load near V_lo the high half is fully steered. Its load-side device carries the whole 3.8 uA tail with its gate at 0.08 V, so it sits in triode, and its output near 0.57 V leaves the grounded-gate cascode some 60 mV at ff. Each step that the latch put on pre_n_h (70 to 170 mV) reached cas_n_h (42 mV) and went through the triode channel onto the load. With the load input of one half tied to a fixed source, the high half alone gave 5.7 mV at ff and the low half alone 0.6 mV. A fixed cascode gate bias does not cure it. An ideal gate source of 0.15 to 0.45 V gave 2.9 to 1.2 mV at ff in scratch runs, and at fs the steered cascode needs its source above about 0.83 V while the balanced pair needs it below 0.70 V. The cascode sources are now held by PMOS capacitors to vdd, W=4 L=3 (about 100 fF) in the high half and W=3 L=2 (about 50 fF) in the low half. Larger capacitors slow the preamp after a large input, because the pair current must recharge the source of a cascode that was off. W=6 L=4 on all four gave 0.50 mV at ff but one wrong decision at ff and three at fs (`signoff sim` of b76c811), W=6 L=3 in the high half left one high decision wrong at fs (`signoff sim` of d50fe2e), and 200 fF on each tail took delay_ns at ss to 4.8 ns in scratch runs. `signoff sim` of the comparator bench on 3e5d9de gave:

| Corner | kick_mv | errors | preamp_gain | delay_ns |
|---|---|---|---|---|
| tt | 0.062 | 0 | 5.40 | 1.21 |
| ss | 0.093 | 0 | 6.96 | 4.59 |
| ff | 0.885 | 0 | 4.26 | 0.75 |
| sf | 0.048 | 0 | 6.20 | 3.19 |
| fs | 0.669 | 0 | 4.82 | 1.53 |

The same command on 7b33d4c gave 3.24 mV at ff, and 0.136 mV and 4.48 ns at ss. At the crossings the kick came to 0.50 mV at ff_hot_low_supply and 1.42 mV at ff_rc_high, where the high passives lift the steered output further (3.60 mV before). delay_ns at ss comes from the first edge, where the load and the low tap differ by less than 1 uV and the latch resolves from that residue. In scratch runs that printed each decision at ss, that edge went from 4.43 ns at 0.69 uV to 4.54 ns at 0.21 uV, while none of the checked decisions (1.7 to 2.7 mV) grew by more than 0.01 ns.

**The offset row missed after the decoupling was drawn.** The four capacitors sit in the preamplifier row, and the drawn comparator stays DRC clean and LVS matched. `signoff run signoff/comparator.toml` on 3e5d9de gave comparator_offset from -10.52 to +10.29 mV (3 sigma of 20 samples at tt) against 8 mV, where 7b33d4c gave -7.76 to +7.42 mV. With `--seed 2` the extracted comparator of 3e5d9de gave -9.84 to +10.29 mV and that of 7b33d4c -4.99 to +5.67 mV. The extracted capacitance of pre, lat, arm, q, load and vlo is the same in both revisions to the attofarad, and only the cascode sources (5 fF more) and tail_l (2.5 fF more) changed. The capacitors themselves do not move the offset. The first four samples of the 3e5d9de run, repeated with the capacitor gates tied to vdd and every draw kept, gave the same offsets within one bisection step, and six schematic samples of both revisions, where the new devices come last, agreed within 0.2 mV. The extracted netlist lists its devices in an order that the new devices change, so each sample draws different mismatch for the pairs and latches, but two draws that are both wider than before make chance alone unlikely, and the cause is not found yet.

**The extracted comparator still slows the column.** With the comparator's `layout` key added to `signoff/rapwin.toml`, `signoff sim` of f25ead7, whose comparator carries the cascode-source capacitors, gave the figures below. The schematic column is the clean-clone run of bc1247e and the schematic comparator the run of 3e5d9de above.

| Bench | Corner | Extracted comparator | Schematic comparator |
|---|---|---|---|
| comparator | tt | 2 wrong decisions, kick 0.45 mV | 0, 0.06 mV |
| comparator | ss | 2 wrong decisions, kick 0.50 mV, delay_ns 5.92 | 0, 0.09 mV, 4.59 |
| comparator | fs | 3 wrong decisions, kick 0.64 mV | 0, 0.67 mV |
| comparator | ff | 1 wrong decision, kick 1.09 mV | 0, 0.89 mV |
| comparator | sf | 1 wrong decision, kick 0.54 mV | 0, 0.05 mV |
| readtime_a | ss | 85 ns, 43 ns for the written states | 37 ns, 25 ns |
| read_b | ss and fs | 0 wrong rows | 0 |

The wrong decisions come on the second edge after the load moved from V_lo to 2 mV over V_hi (1.0 to 1.2 mV at the edge), and on the first or second edge after the 1.1 V input (0.55 to 1.56 mV). At ff the kick also misses. Scratch runs at ss with saved nodes show two slow parts. Each preamp output carries 26 fF of wiring, 9.3 fF of it to the other output of its pair, where the two run on neighbouring tracks and trunks, and it settles through its load with a time constant near 17 ns. After saturation the preamp therefore lags its input for some 50 ns. On the failing edge the high preamp's outputs differed by 0.19 mV for 1.20 mV at its input, against 8.7 mV for 1.75 mV on the schematic. The latch nodes carry 6.7 fF of wiring. A 14 mV preamp output opens them to half the supply in 3.2 ns, against 1.9 ns on the schematic and 2.2 ns with the latch-node wiring taken out of the netlist, and lo follows at 4.1 ns against 2.2 ns. In the column at ss, dclk comes 4.15 ns after cclk and the read-time slice holds clk high for 5 ns. The preamps' common mode there is 0.44 V (0.33 V in the comparator bench), which leaves the latch's input pfets near their threshold at -40 C. In the worst read-time case, the 50 kOhm cell read from idle, the load sits at 12 mV during the idle time and saturates the low preamp. At the edge 43 ns after ren the load stood 9 mV above V_lo, but the low preamp's output was still -20 mV, against +63 mV with the schematic comparator. Taking the pair coupling out of the netlist brought it to +1 mV, and taking out all of the output wiring to +36 mV.

Three changes were tried on the extracted netlist in scratch runs, each on top of the one before. The read times come from signoff's readtime_a deck at ss with the edited netlist.

| Change | Comparator bench | readtime_a at ss |
|---|---|---|
| Load resistors at half length (L=66.5) and tail devices at W=12, which keeps the preamp's common mode | 0 wrong at ss and fs, kick 0.54 and 0.59 mV, gain 5.92 at ss (7.00) and 4.19 at fs (4.82) | 67 ns for the 50 kOhm cell from idle, search stopped there |
| Registers clocked two delay cells after the load reset starts, with rst and pre where they are | not rerun | 46 ns, 28 ns for the written states |
| The pair coupling of the preamp outputs moved to vss, as a shield track between them would do, and the set and reset inverters' nfets at W=1 | not rerun | 40 ns, 28 ns |

At 37 ns the last variant read the 50 kOhm cell from idle with its load only 4 mV above V_lo at the edge, and its latch had not resolved when clk fell. The doubled tail also costs 13 to 15 % of preamp gain, which raises the latch's share of the offset row that already misses.

Further edits on top of the last variant show what is left. Each row is one readtime_a run at ss with its written-state figure in parentheses.

| Edit | readtime_a at ss |
|---|---|
| Loads at a third of their length and tails at W=18 | 40 ns (22 ns) |
| Preamp-output wiring halved | 40 ns (22 ns) |
| Preamp-output wiring halved and the latch-node wiring removed | 37 ns (22 ns) |
| Preamp-output wiring halved and the comparator's wiring on the load removed | 37 ns (22 ns) |
| Loads at 0.4 of their length and tails at W=12, which lowers the preamps' common mode by a fifth and speeds the latch | 37 ns (25 ns), with 0 wrong decisions at ss, kick 0.47 mV and a gain of 4.76 (7.00) |

A faster preamp alone therefore stops at 40 ns, set by the 50 kOhm cell read from idle. The last step needs a faster latch or less capacitance on the load, and the one edit that gets there costs a third of the gain, which would widen the offset row further. None of these changes was drawn, and the column benches keep the comparator's schematic.

**Shielded preamplifier outputs in the column.** The preamplifier outputs were then redrawn without changing a device. Each pre net rises on metal4 over its cascodes, from the inner ends of its load resistors (moved under the risers, which widens the resistor row by 32 um) straight to its latch input, with a grounded metal4 riser between the two outputs of a pair. In every channel the two outputs take tracks with vss shields between and beside them, the kick devices sit next to the latch core, and the latch core and its nodes are unchanged. `signoff extract` of 158760a gives 18.5 and 16.7 fF of wiring on pre_n_l and pre_p_l (27.0 and 26.4 fF before), 1.3 fF of it between the two (9.3 fF before), 6.7 fF on each latch node as before, and 15.3 fF on load (16.2 fF). The comparator stays DRC clean and LVS matched, and its offset row gave -4.91 to +8.06 mV. With the layout key added to the column's configuration, `signoff sim` gave the figures below, and the column keeps the comparator's schematic.

| Bench | Corner | Extracted comparator of 158760a |
|---|---|---|
| comparator | tt | 2 wrong decisions, kick 0.16 mV, delay_ns 1.88 |
| comparator | ss | 1 wrong decision, kick 0.19 mV, delay_ns 6.88 |
| comparator | fs | 2 wrong decisions, kick 0.59 mV |
| comparator | ff | 0 wrong decisions, kick 0.53 mV |
| comparator | sf | 1 wrong decision, kick 0.20 mV |
| readtime_a | ss | 94 ns, 43 ns for the written states |

The kick now meets its row at every corner, but the comparator bench still makes wrong decisions at four corners, and the range A read at ss is slower than on f25ead7 (85 ns), although each preamp output lost a third of its wiring and most of its pair coupling. The latch-node wiring, which the shields do not reach, is the next suspect. The failing edges and the nodes of the slow read were not examined in this run.

## Model

**The first column model missed at ss and ff.** The clamp and the mirror were each one lag, sized from the area of its step response. The model bench gave 7.84 % at tt, 18.1 % at ss, 12.7 % at ff and 7.58 % at sf. At fs the transistor range A high boundary is not bracketed, so the bench fails there with any model.

**Two lags for the clamp and the mirror still missed at ss, ff and sf.** Each block became a fast lag with a weighted slow tail through 0.2 and 0.6 of a read period, the load pole came from the node's own equation and the comparator bias from the reference string. The bench gave 8.17 % at tt, 15.1 % at ss (before the bias change), 11.9 % at ff and 11.6 % at sf.

**Saved waves showed where the two-lag model left the transistors.** Reads of one cell on the boundary slice, with the mirror's input and output currents saved, were set beside the model's own waves of the same read. At tt in range A the model's load overshot by some 35 mV after the preset, because the mirror's fall had been fitted through the preset's spikes along a straight line (2.8 ns, where the leg had settled within 1 ns of the preset's end). The fit now skips the spikes and takes the fall as exponential under them. The front-end deck carried only two access devices, so bl recovered faster than in the column, and it now carries all sixteen. The lag switched its direction on its own overshoot and then mixed the other direction's slow part into its output, which made the mirror's leg jump by several microamperes. The direction now follows the target, and a change of direction restarts the lag from its output. The transistors measure the cell current while bl is still returning from the previous row (3.9 % over its final value in range B at tt, 1.5 ns before the clock edge), so the model now reports its read current with that tail, fitted from the front-end deck.

**The model now meets at tt, ff and sf but misses at ss.** The runs of 7f86e80 gave:

| Corner | A low (uA) | A high (uA) | B low (uA) | B high (uA) | Figure |
|---|---|---|---|---|---|
| tt | 2.803 / 2.969 | 14.46 / 14.99 | 0.5588 / 0.5766 | 2.622 / 2.658 | 5.6 % |
| ss | 2.914 / 3.006 | 14.72 / 15.10 | 0.6087 / 0.5122 | 2.673 / 2.709 | 18.8 % |
| ff | 2.723 / 2.584 | 14.19 / 15.75 | 0.5442 / 0.5901 | 2.592 / 2.615 | 9.88 % |
| sf | 2.884 / 3.095 | 14.21 / 14.30 | 0.6086 / 0.6537 | 2.645 / 2.644 | 6.89 % |

Each pair is model / transistors. At ss the range B low boundary is set by the register's timing, not by the analog settling. A 350 kOhm cell after the 30 kOhm row leaves the load 9 mV under V_lo, and the low latch falls 3.3 ns after the comparator clock, only 0.4 ns before the register clock. On the boundary deck's 5 ns step the register keeps the earlier 1 and the read counts as undefined, so above the boundary. With a 0.1 ns step the same read returns 0, and the load is then within 1.2 mV of the model's. The transistor boundary there therefore moves with the integration step, and the model, whose latch delay (3.5 ns at 5 mV) leaves the register its full setup time, cannot follow it.

Two changes were tried and taken out. A clamp tail of negative weight, for the follower current that falls under its final value after an LRS row, brought range A low to within 2 % at tt and ss but to 21 % over at ff, where the column's mirror does not follow that dip although the front-end deck's mirror does. Fitting that tail at 0.6 and 1.0 of a period instead sent range B low to 13 % over at tt.

**The model bench's comparator deck failed at fs.** In the clean-clone run of 0152ec2 the high half of the comparator decided 1 already on the first clock edge of the delay run, 5 mV under the offset that the bisection had just found on the second edge, so the deck found no rising edge of hi to time and the bench ended without its figure at fs. The first edge follows the operating point, where the preamplifier has not yet settled from its initial state. The transistor range A high boundary is not bracketed at fs either, so the row misses there in any case; a delay run whose first edge sits further below the offset is the next step.
