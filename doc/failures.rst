Design failures
===============

Each entry is a failure met while the lane was built, with its cause and the fix that was kept.

Channel
-------

Reflection ripple in the ladder
   With one lumped section an inch, series skin loss and shunt dielectric loss, the ladder showed 4 to 5 dB of ripple below 13 GHz, because the shunt loads repeat every 170 ps. Each section's loss is now split equally between two arms that are duals about 50 ohm, so every section is matched at all frequencies. The ripple left (about 0.25 dB) comes from the connectors.

Dielectric fit high at low frequency
   The conductance fit was 13% high near 300 MHz because its band began below the lowest pole and the fit dropped a branch. A 100 MHz pole was added and the fit starts at 300 MHz. G is now within 0.2% from 250 MHz to 50 GHz.

Loss above target after the fit change
   The loss at 12.5 GHz rose to 16.14 dB. The backplane's skin resistance was lowered from 0.70 to 0.65 ohm/in at 1 GHz, which gives 16.01 dB.

Relative header path
   The channel bench broke when the corner header was given as a relative path, because ngspice runs inside the run folder. Include paths are resolved to absolute ones.

Trace resistance bypassed by the coupling line
   A first cut of the coupled inch kept each trace's dc resistance outside the three scaled copies, so that the even mode would keep the trace's own dc resistance. The line between the traces then closed a loop of inductors and lossless lines with no resistance in it, and the odd-mode current went round the trace resistance at dc (the far end read the lossless 0.25 V at 0 Hz). Every copy now carries its scaled share of the dc resistance, so the odd mode has exactly the trace resistance and the even mode 15% more.

Singular ideal pair
   The ideal coupled pairs of the bench's test cases, three lossless lines with nothing else, form a loop without resistance at dc, and ngspice stopped the ac sweep at 0 Hz with a singular matrix. The line between the traces of each test pair starts with 1 mohm, which moves its losses by less than 1e-4 dB.

Driver and bias
---------------

Silent operating point
   ngspice's default solver returned node voltages near 1e45 with no error at ff_cold in a deck of the bias alone, and taps at code 0 left nodes held only by leakage ("singular matrix" at tt and ss_cold). The driver decks set ``.option rshunt=1e9 pivrel=1e-2``, and the benches reject implausible levels.

Output capacitance
   The on switch runs in triode and puts its channel capacitance on the pad. A 640-fin main switch gave 72 fF and 7.6 dB of return loss at ss_hot. The switches were cut to 480, 64 and 160 fins, the narrowest that keep the off side below 4% at ss_hot.

Leaky fast switches
   nmos_slvt switches let 9.7% of the tap current reach the off side at ss_hot. The switches are nmos_lvt.

Copy error of vbs
   Copying vbn through a pmos mirror was off by up to 6% at the corners, because the pmos diode voltage does not track vbn. The reference is split 2:3 through resistors into two diodes of the same current density, which is exact by symmetry.

Drain-voltage error of the units
   A single 25-fin unit changed its current by 3.3% as its drain moved from 0.45 to 0.6 V. Two 49-fin devices in series cut that to 1.9%, and the unit stays within -2.1% and +1.6% of 250 uA at every corner.

Driver operating point with the serialiser loads as sources
   With the gate sources at the serialiser's own load resistance (144 and 288 ohm), the default solver lost the operating point at single code settings (main 7 at ff_cold, main 29 at tt) with iref at nan, and once returned vbn at 3.0 V. The driver decks run with KLU, which matched the default solver to 3e-8 V wherever both converged.

Compression at full code
   With one switch pair a tap over all of its units, the tail fell from about 0.45 V at one unit to 0.21 V (main) and 0.16 V (pre at 7 units) at 32 units at ss_hot, where a device with its gate at vbn leaves saturation. With the far end across the pads the tap current still fell 15.5% short of code x unit at ss_hot. Every unit now carries its own 13-fin slice of the switch pair, so its tail sits near one voltage at any code, and the worst error is 4.29% (ss_hot). The price is that every unit runs at its full-code tail voltage, so one unit gives 214 to 240 uA over the corners against 248 to 254 uA before.

Wrong side read from the loads
   With the far end across the pads, part of the on-side current returns through the off-side load, so the load voltages no longer show the off switch's current. The share is read from the switches' drain currents.

Stacked and low-density units
   Three- and four-device stacks recovered only about 1.5% of the full-code error, because the overdrive of vbn sets the knee. A local gate bias of lower current density fed from a copy of vbn cut the error to 2.6% at ss_hot, but spread the unit from 199 uA (ss_hot) to 258 uA (ff_hot), because the copy device's drain does not sit at vbn. Neither was kept.

Return loss against slice width
   Slices of 14, 13 and 12 fins a unit gave 8.14, 8.28 and 8.44 dB of return loss at ss_hot. The 12-fin slice left 3.76% on the off side and 208 uA units, so 13 fins was kept.

Unit current at the slow corners
   With its own slice every unit runs at its full-code tail voltage, which gave 214 to 240 uA units against the plan's 250 uA. A replica of a unit in the bias (a 1-fin switch with its gate at vdd over two 4-fin tail devices, gate tied to the switch's drain, on a copy of the 20 uA line) raised them to 237 to 268 uA, 243 uA at ss_hot. At ss_hot, however, the full-code error rose to 6.56% and the off side took 5.01%. There the 13-fin switch needs about 0.52 V of gate drive, which leaves the tail at 0.13 to 0.15 V, below the knee of the 49-fin stack, so the units lose current as the on side falls at full code. The tail devices are now 105 fins each (2.4 uA a fin), which lowers the knee, and vbn comes from the same stack at 1/13 scale on the copied 20 uA. The units are 229 to 265 uA over the corners and 247.5 uA at tt, with a full-code error of 4.08% and 4.40% on the off side at ss_hot. The slow corners stay about 8% under 250 uA because more current there breaks the code-error and wrong-side rows, and a wider slice the return-loss row (see the stretch eye under lane bring-up).

Copy of the 20 uA line
   Single-device nmos and pmos mirrors copied the 20 uA line 12% low at ss_hot, because the pmos diode and vbn sit up to 0.2 V from the drain of the reference diode. A stack of two 4-fin nmos devices and stacks of four 12-fin pmos devices hold the copy between 19.1 and 20.1 uA over the corners.

Replica switch at low tail density
   With low-density tails (one 98-fin device) and their low gate voltage, a replica whose switch drains into vbn left the switch in triode at ff_hot (vbn 0.27 V, replica tail 0.20 V), which raised the units there to 283 uA. The tail copy has no switch. It does not follow the units' tail voltage, so the units sit 4% under the ratio of fins at tt and 8% under 250 uA at the slow corners.

Off units on the pads
   With 13-fin lvt slices, bench ``driver`` gave 52.11 (ss_cold) to 68.56 fF (ff_hot) a side at the typical codes (main 20, pre 4, post 8), against the plan's 40 fF (nominal wire loads, schematic, 2026-12-21 18:24 to 18:26 UTC). Its capacitance deck was then run by hand with parts of the driver taken out. At tt and ff_hot it gave 26.77 and 29.70 fF without the eight units that those codes leave off, 51.75 and 55.28 fF with only the tail stacks of those units taken out, and 44.64 and 51.57 fF with the drain junctions of every switch set to zero. At tt every code at 0 gave 24.06 fF and all 53 units on gave 46.71 fF. The units that are switched off therefore carried 35 to 39 fF. Such a unit draws no current, so its tail floats up to the low pad, and the switch whose gate is at vdd sees only the pad's drop of about 0.28 V from its pad side, close to the lvt threshold. Its channel conducts weakly and puts itself and the floating tail on the pad.

Narrower and faster switch slices
   slvt slices of 8 fins a unit gave 38.27 fF at ss_hot and 49.22 fF at ff_hot, but 13.18% of the tap current reached the off side at ss_hot. lvt slices of 10 and 12 fins left 6.61% and 5.05% on the off side at ss_hot (bench ``driver``, 18:28 to 18:53 UTC, schematic). None was kept.

Gated switch gates
   Each unit took its switch gates from the serialiser through a pmos_slvt pass device of 4 fins a weight, opened by its code bit, and a 1-fin nmos grounded the gates of a unit that was switched off. The output fell to 36.40 (ss_cold) to 42.81 fF (ff_hot) and the return loss at the crossed corners ss_cold_high_vdd, ff_cold_high_rc and ff_hot_high_rc rose to 8.66, 8.43 and 8.53 dB, with the wrong-side figures unchanged (18:49 to 18:53 UTC, schematic). Bench ``ser4to1`` at ss_hot then gave a main serialiser edge of 16.07 ps and a swing of 300.9 mV, against 12.32 ps and 315.1 mV without the pass devices (18:56 UTC), because each pass device and the switch gate behind it add a slow part to the serialiser's output. Pass devices of 2 and 3 fins a weight gave 15.86 and 15.96 ps with 46.29 and 44.04 fF at ff_hot, an added 2-fin slvt nmos gave 17.38 ps, and 8 fins gave 40.49 fF at ff_hot with 32.63 fF on the main inputs against 21.22 fF (bench ``ser4to1`` not run). The serialiser edge row leaves no room for a series device in the data path, so the gates were not kept.

Switch threshold against unit current
   rvt slices keep the channels of the units that are off closed at the slow and typical corners. With 13 rvt fins a unit the driver gave 33.02 to 37.63 fF at tt, ss_hot, ss_cold and ff_cold and 48.85 fF at ff_hot, and the return loss at ff_hot_high_rc was 7.88 dB (18:30 to 19:04 UTC, schematic). The unit fell from 229.1 to 200.5 uA at ss_hot, because the rvt switch leaves the tail lower and the tail stack loses current with its drain voltage. Wider slices give the current back but load the pads again, because more current takes the low pad deeper and the slices of the units that are off conduct at ff_hot. 14 fins gave 206.9 uA at ss_hot, 41.15 fF at tt and 53.22 fF at ff_hot, and 16 and 20 fins gave 61.59 and 77.22 fF at ff_hot. sram slices of 18 fins gave 42.87 to 45.96 fF with 182.2 uA at ss_hot. With the lvt slices, tail stacks of 70 over 210 and 60 over 420 fins moved the output by about 0.5 fF or less.

Output capacitance at ff_hot
   With 12-fin rvt slices over the tail stack of 105 over 105 fins the output was 44.35 fF at ff_hot and the return loss at ff_hot_high_rc 8.04 dB (19:07 to 19:08 UTC, schematic). A stack of 210 over 70 fins, which pulls the same at the slow corners and 2 to 3% less at the fast ones, gave 41.21 fF at ff_hot and 30.86 to 34.94 fF at the other corners (19:10 to 19:11 UTC), still over the budget. The units now have a stack of 420 over 60 fins, within 1% of 105 over 105 at the slow corners and 2 to 4% under it at tt and the fast corners, so the low pads at the fast corners sit higher. Bench ``driver`` gives 31.67 (ss_cold) to 39.85 fF (ff_hot) a side, a wrong side of at most 2.50% and a code error of at most 4.00%, and bench ``return_loss`` gives 8.71 dB or more at the five corners and 8.28 dB or more at ss_cold_high_vdd, ff_cold_high_rc and ff_hot_high_rc (nominal wire loads, 19:37 to 19:39 UTC, schematic). The units are 191.70 (ss_hot) to 250.93 uA, 230.95 uA at tt, 14 to 16% under the lvt slices' at the slow corners. Each fin a unit moves the output at ff_hot by about 4 fF and the unit at ss_hot by about 4%. Bench ``lane`` at ss_hot gives an eye of 33.34 mV against 41.97 mV with the lvt slices (19:42 to 19:55 UTC), and bench ``model`` at tt a margin at 1e-12 of 28.18 mV against 32.5 mV (19:40 UTC). The unit current stays on the pending list.

Tail copy under a replica switch
   The tail copy was drawn at 1/12 of the units' stack (35 over 5 fins) under a replica of a unit's on switch, an rvt device with its gate at vdd and its drain at vbn, so that the copy's drain follows the units' tails. In hand-made decks of the driver bench's level settings at the five corners (nominal wire loads, 2026-12-21 20:00 to 20:08 UTC, schematic), a 1-fin replica switch, at the density of a unit's 12-fin slice, put 225.9 uA through the on switch of main0 at ss_hot with a fall of 6.8% at full code, and 249.5 uA at ff_hot against 245.3 uA with the committed copy. A 2-fin switch gave 188.9 uA at ss_hot against 186.5 uA. The replica was therefore made of two rvt devices in series, at a density between the two. Three attempts are recorded, each with bench ``driver`` at nominal wire loads on the schematic.

   With 3 and 3 fins the units were 199.91 (ss_hot), 202.22 (ss_cold), 229.95 (tt) and 245.47 uA (ff_hot), with a code error of 4.52% and 2.89% on the off side at ss_hot and 39.12 fF a side at ff_hot (20:04 to 20:06 UTC). At ff_cold the level deck found no operating point in the setting main 16, where gmin and source stepping both failed and ngspice reported the trouble at iref.

   With 6 and 2 fins ff_cold passed at 234.46 uA and ss_hot gave 200.60 uA with a code error of 4.56% (20:08 to 20:10 UTC), but the level deck found no operating point at tt (main 3) and ff_hot (main 23), again with the trouble at iref.

   With 5 and 2 fins every level setting converged at the five corners in hand-made decks. Bench ``driver`` gave 202.45 (ss_hot), 203.91 (ss_cold), 230.43 (tt), 234.59 (ff_cold) and 245.95 uA (ff_hot), a code error of at most 4.68% and a wrong side of at most 3.02%, both at ss_hot, and 31.81 to 39.18 fF a side (20:14 to 20:16 UTC). Bench ``return_loss`` gave 8.72 dB or more at the five corners and 8.77, 8.57 and 8.33 dB at ss_cold_high_vdd, ff_cold_high_rc and ff_hot_high_rc (20:17 UTC). Bench ``model`` at tt then stopped, because the unit pulse deck found its first operating point but lost the one at the start of its transient, where source stepping failed with the trouble at main0 (20:18 UTC). The lane, the model and the fault bias_tail_copy_fins were therefore not run on this copy.

   The cause of the lost operating points was not found, and each sizing failed in other settings. The committed copy is kept. Such a copy gives little back in any case, because 10.75 uA more at ss_hot took the code error from 4.00% to 4.68% against the 5% row. At ss_hot the units' tails sit near 0.09 V (hand-made decks), where the stack runs in triode and a unit's current follows its tail voltage as the on-side pad falls at full code.

Data-dependent unit current through the tail gates
   After the rvt switch slices and the 420 and 60 fin tail stack, the sign-off run of 2026-12-21 20:28 UTC gave a lane eye of 38.85 mV at tt against 44.02 mV on the model (agreement 13.3%), where the earlier driver gave 46.39 against 48.2 mV. Read at the eye's phase, the mean middle level of the far pad sat at +1.45 mV over the first 128 compared bits and -1.48 mV over the second, the two halves of the precoded PRBS7 that are each other's complement, so a slow data-dependent term was acting that the 12-UI unit pulse of the model does not hold. Each unit's tail gate reaches vbn only through a 1-fin pmos whose source-gate voltage is about 0.35 V, so the gate sits at a high impedance, and the tail's swing with the data kicks it through the gate-drain capacitance of the 420-fin top device and moves the unit current for nanoseconds. Two changes were run as bench ``lane`` at tt (21:03 to 21:17 UTC, schematic). Transmission gates of 4 fins a weight gave 41.82 mV and 12.9%, and bench ``driver`` at tt then lost its operating point. A 200 fF a weight capacitor from each gate to vss gave 44.33 mV against 45.58 mV on the model (2.8%), but it holds the gate still at the return-loss frequencies as well, so the top devices' gate capacitance loads the on units' tails, and bench ``driver`` read 40.51 fF a side at tt and 33.56 fF at ss_hot against 34.79 and 32.01 fF (return loss 9.32 and 8.70 dB), past the 40 fF budget that keeps the return-loss row at the crossed corners. Neither was kept. The lane stays at the committed driver, and the loss is on ``signoff/pending`` (driver_gate_wander).

Level deck at two crossed corners
   In ``signoff sim crossed/pintrel_crossed.toml driver`` of 2026-12-21 21:51 to 22:20 UTC (schematic) the level deck of bench ``driver`` found no operating point at ss_cold_high_vdd (DC solution failed) and ff_cold_high_rc (Transient op failed, timestep too small), with the 1e9 ohm shunts that every other corner takes. With 1e8 ohm shunts both converged, but tt and ss_cold then failed. A level deck that loses its operating point now runs once more with 1e8 ohm shunts and prints a line saying so. At the two crossed corners that gave 1.709% and 0.249% on the off side, 2.15% and 0.71% code error, 228.06 and 236.80 uA a unit and 33.41 and 41.72 fF a side, and tt and ss_cold, which converge at 1e9 ohm and run once, read exactly as in the sign-off run of 21:49 UTC (22:24 UTC, schematic).

16:4 stage
----------

No operating point
   The dynamic nodes of the TSPC flip-flops float while the clocks are static, so the block's own bench ran for minutes and ended with NaN or "timestep too small", and ``rshunt`` helped only sometimes. The block bench starts its transient with ``uic`` and lets reset set the state in the first frames. The lane bench, whose operating point converged at every corner with ``rshunt`` and KLU, keeps its operating point.

Retimer delay too long and uneven
   With 1-fin TSPC stages the retimer's clock-to-output delay was 27.6 to 47 ps at tt, because the rising output takes two internal stages and the true output had an extra inverter. Stage 2 is 4 fins, stage 3 is 5 and 3 fins and the drivers are sized, which gives 23.5 to 24.4 ps at tt.

Output dip of the TSPC stage
   With a 1-fin second stage a held-high output dropped to 0.24 V on a rising clock edge. The second stage is 4 fins and the third stage pull-up 2 fins, which stops the dip at about 0.46 V.

Setup push-out at ss_hot
   With the select launched 120 ps ahead, the pre and post paths through the polarity stage kept only 26.5 ps, and the retimer delay grew to 50 ps. Each lane's select is launched one frame ahead on its own retimer clock with matched delay stages, and the retimer's first stage has 2-fin pull-ups.

Device count
   The first cut latched all four groups in every lane (1,090 devices). The groups read before the capture register changes now come straight from it, which leaves 906 devices.

A loadable shift register per lane
   A 4-bit shift register on one edge per lane changes its D input one clock-to-output delay (about 20 ps) after the edge, which misses the 30 ps hold rule. The lanes use holding latches for the late groups and a 4:1 select switched by a state launched on the lane's own retimer clock one frame ahead.

Complement output against the serialiser load
   The retimer's complement output was a 2-fin inverter, sized when the block bench loaded every output with 1.5 fF. A main serialiser's data pin carries 80 pmos and 8 nmos fins, about 5.4 fF at tt. With three real serialisers on the outputs the complement rose 44.8 ps after the clock at tt with a 54 ps edge, against 35 ps allowed. Resized lvt stages still reached 38.6 ps at ss_hot in a deck of one retimer and a real main serialiser, because their delay spreads too far over the corners. The retimer is now slvt and scales with the serialiser that it drives (size 2 for main, 1 for pre and post). The complement leaves the held node through an always-on pass gate and an inverter, and the true output through two inverters, so the four delays of each retimer agree within about 1.5 ps. Over the five corners the delays lie between 17.9 and 30.7 ps.

Run time of the 16:4 bench
   The bench ran once with pre_neg low and post_neg high and once the other way, 8.5 to 11 CPU minutes at tt. It now switches both inputs once, just ahead of the retimings of frame 17, and leaves out the retimings of pre and post within a frame of the switch, so one run checks every pre and post lane at both polarities. With the time step held to 2 ps instead of 1 ps, which moved no figure by more than 0.2 ps at tt, ss_hot and ff_cold, a corner takes 2.5 to 3.2 CPU minutes.

Time step of 3 ps with smooth clocks
   The bench's phases became tanh sources without breakpoints, four checked words took the place of six, and the run fell from 189 to 122 CPU seconds at tt. A 3 ps step ceiling on top of that gave 85 seconds and moved no row's figure by more than 0.2 ps at tt and ss_hot, but the run stopped with "timestep too small" at ck0 at ff_cold and at the fast corners with 0.735 V and 1.1 passives, with Gear integration too. The ceiling stays at 2 ps, which ran at every corner and every crossed corner.

Retimer delay next to the polarity switch
   At the slow process with 0.735 V and 0 C the longest retimer delay read 35.19 ps, against 35 ps allowed. It came from post lane 0 in the retiming just after the polarity switch, whose D input changed inside the setup time. The bench left those retimings out of the setup and hold margins only. They are now left out of the delays and window margins as well, which gives 25.72 ps there and moves no row's figure at tt or ss_hot by more than 0.2 ps.

Doubled wire loads at ss_hot
   With every wire load doubled (cwire 0.30 fF), bench ser16to4 at ss_hot read 87 of its 175 lane windows wrong, a longest retimer delay of 54.53 ps against 35 ps (30.66 ps with nominal wire loads) and a setup margin of 9.09 ps, and the lane at ss_hot found no bit alignment within 4 UI of the model's (``make wire-loads``, run finished 2026-12-21 15:01 UTC, schematic). At tt and ss_cold both benches passed with the same wire loads. The cause in ser16to4 and its fix are in the next entry. In the same run bench duty at ss_hot settled 4 to 10 codes further negative than with nominal wire loads, ck0 of seed 4 ended in dcc_fail with its code restored to 0, and the residual read 8.452 ps against 2 ps. The clock buffer's own duty error grows with the wire load, and the loop's code range and trip spread leave no room for it at ss_hot. No fix has been made.

Divide-by-five with doubled wire loads
   The divide-by-four was a ring of four 1-fin TSPC state flops (a2, b0, b2, a0) that alternated ck0 and ck180, so each stage had 80 ps for one flop's clock-to-output and the next flop's setup time. With nominal wire loads clk_div rose 70 ps after its ck0 edge at ss_hot and 54 ps at tt. With doubled wire loads at ss_hot it rose 239, 1040, 1841 and 2641 ps after the first ck0 edge after reset, a period of five ck0 periods, and 87 of the 175 lane windows held the wrong bit. The bench had passed at nominal loads because its setup margin of 41.8 ps was taken at the pins without the flop's own setup time, and it checked only the first rise of clk_div. The divider is now a Johnson counter of two state flops (a2, b2) on ck0 alone, 160 ps a stage, and a0 and b0 are copies on ck180 outside the loop. The states, the reset and the lane mapping are unchanged. The bench now checks every clk_div period against four ck0 periods and counts every margin after the register's own setup and hold times, which a short deck of each register kind with its real load finds at the corner. With the design as it stands after the entries below, every clk_div period lay within 0.33 ps of four ck0 periods in every run, and at ss_hot with doubled wire loads every lane window held its bit with setup and hold margins of 17.0 and 56.2 ps (bench ser16to4, 2026-12-21 20:08 UTC, schematic).

Same-edge hold in the counter
   Both counter flops launch and capture on the same ck0 edge. Reading the other flop's late output directly left b2 20.8 ps of hold before its own hold time at ff_cold (bench ser16to4, nominal wire loads, 2026-12-21 18:29 UTC, schematic). One pair of 2-fin inverters in each path gave 24.2 ps at b2 and 29.7 ps at a2 after the flop's own 4.6 ps (18:47 UTC). b2 now reads a2 through three inverter pairs and a2 reads b2 through two pairs and the reset nand. The counter flops have 2-fin tspc stages and 4-fin output inverters, because each drives the selects of three lane 2 muxes, a load enable and its hold delay, and b2 also the capture clock.

Bit 0 of the next word at three times the wire load
   With one inverter pair in each counter path, bench ser16to4 at ss_hot with three times the wire load (cwire 0.45 fF) held the wrong bit in pre lane 3 in frame 20, and that retimer's D settled 7.1 ps before its edge (2026-12-21 18:32 UTC, schematic). Pre lane 3 and post lane 1 read bit 0 of the next word from the capture register after it changes, and the capture clock rose 59 ps after ck0, driven from b2 by one 4-fin inverter into sixteen flops. The capture clock now comes from b2_q through a 4-fin and a 12-fin inverter. At the same corner and load the bench then held every lane window right, with a worst setup margin of -10.65 ps after the retimer's own 19.3 ps at post lane 1 (18:56 UTC).

Half-period steps into the state copies
   With copies of the 1-fin state flop, bench ser16to4 at ss_hot with nominal wire loads left 29.7 ps of setup at a3 and b3 and 31.7 ps at a0, against 30 ps, after the copies' own setup time of 25.3 ps (2026-12-21 19:01 UTC, schematic). Each of these copies takes its D half a ck0 period after the flop that launches it. The copies' tspc stages were given the counter's size, which brought their own setup time to 18.4 ps and the margin at a0 to 37.9 ps (19:08 UTC).

Retimer hold at the fast corners
   With the copies' faster tspc stages, bench ser16to4 left 25.9 ps of hold at the lane 3 main retimer, 26.3 ps at lane 0 and 27.1 ps at lane 2 after the retimer's own hold time of 9.8 ps, and 26.6 ps at a2 after the counter's own 16.0 ps, at ff_cold with nominal wire loads (2026-12-21 19:10 UTC, schematic). At ff_hot the lane 3 retimer kept 29.1 ps (19:13 UTC). Each lane's select is launched on the lane's own retimer clock, so its hold is the state flop's clock-to-output and the select path. The selects now leave each state flop through two extra inverters, while q, which feeds the next copy, keeps its single inverter.

Select delay against the pre and post setup
   With two 1-fin extra inverters on the selects, the fast corners kept at least 35.2 ps of hold at ff_cold and 37.1 ps at ff_hot (2026-12-21 19:16 and 19:22 UTC, nominal wire loads, schematic). At ss_hot the post lane 1 retimer kept only 30.0 ps of setup after its own 13.2 ps with nominal wire loads (19:19 UTC) and -1.7 ps with doubled ones (19:28 UTC). Its select left a1 on ck270 and reached the retimer's D 117 ps later with nominal loads. In a deck of one state flop the 1-fin pair took 3.1 ps more than a pair as wide as the output stage at ff_cold, 5.7 ps more at ss_hot and 9.0 ps more at ss_hot with doubled wire loads. The extra inverters are now that wide. The hold at ff_cold had been tightest in the main lanes, whose two-inverter stand-in for the polarity stage was faster than the polarity stage of the pre and post lanes, so the main lanes now pass a polarity stage held non-inverting.

Selects at three times the wire load
   With the selects through the wider extra inverters and the main lanes through a polarity stage, bench ser16to4 at ss_hot with three times the wire load held the wrong bit in 26 of its 175 lane windows, all in lanes 0, 1 and 3, with a longest retimer delay of 106.7 ps and a setup margin of -19.5 ps after the retimer's own 19.8 ps at main lane 1 (2026-12-21 19:55 UTC, schematic). Lane 2, whose selects come from the counter with its 4-fin output inverters, held every window. The copies now have the counter's output inverters as well.

Main lanes at three times the wire load
   With the design of the sign-off run of 2026-12-21 21:49 UTC, bench ser16to4 at ss_hot with three times the wire load (cwire 0.45 fF, ``make wire-loads``, run finished 22:09 UTC, schematic) held the right bit in all 175 lane windows and every clk_div period was four ck0 periods, but the data of main lanes 1 and 0 reached their retimers 8.3 and 7.2 ps inside the retimers' own setup time of 19.8 ps. Those retimers pushed out to a delay of 83.8 ps, and the change came 3.7 ps inside the serialiser window (window margin -3.74 ps), so the setup row reads -8.26 ps and the longest retimer delay 83.8 ps against 35. The main lanes pass their 4:1 select and a polarity stage held non-inverting, and at this load their selects from the copies a0, b0, a1 and b1 arrive too late. With doubled wire loads the same margin is 17.01 ps at ss_hot and 26.77 ps at ss_cold, positive as the plan asks, and the lane at ss_hot with three times the load gave 34.24 mV and no error in 256 bits. A faster select path for the main lanes (wider output inverters on the copies or a 4:1 select of wider devices) would restore the margin and was not run. The miss is on ``signoff/pending`` (ser16to4_triple_load).

Register deck on a grid
   The first deck of a register's own times swept 32 copies on a 2 ps grid and took 38.5 CPU seconds for the state flop alone at tt (a deck run by hand, 2026-12-21 18:39 UTC, schematic). It now runs three rounds of six and then four copies, each round splitting the interval between the last pass and the first failure, with which bench ser16to4 takes 141 to 195 CPU seconds a corner against about 125 to 135 without the deck. Its first round placed the offsets from the source edges, and the phase buffer with the serialisers' load put the pins 20 ps later, so that at ss_hot with three times the wire load a hold offset fell outside the window in which the deck looked for it and the bench stopped (18:49 UTC). The offsets are now taken from the five D changes in the order in which the deck makes them.

Run time of bench ser16to4
   In the sign-off run of 2026-12-21 22:50 UTC the bench took 136.1 to 138.2 CPU s a corner. Its decks of that run at tt, run again by hand with ngspice's counts (2026-12-21 23:27 to 23:30 UTC, schematic), gave 2,029 time points and 8,102 Newton iterations for the block's transient (114.0 CPU s) and 2.3 to 6.7 CPU s for each of seven of the eighteen register decks, on a machine that was slower than in the sign-off run. Device evaluation took 3.65 of the 4.01 CPU s of the state deck's first round and ngspice's start less than 0.05 s, so register decks that shared one start would save less than a second a corner. The own times are the lowest offset of the run of passes on the grid that the three rounds place (steps of 25, 5 and 1 ps), so fewer copies or rounds, which place other offsets, would move them by up to the last step.

   A 2.5 ps step ceiling in the block's transient took 1,636 time points and 7,061 Newton iterations at ff_cold against 2,027 time points, but moved the hold margin by 0.37 ps, the clk_div delay by 0.23 ps and the clk_div period error by 0.19 ps (the sign-off run's deck at ff_cold run again by hand, 23:35 UTC, schematic). It was not kept. Reset held for one frame instead of three left clk_div without its first rise at the start of frame 1, and the bench stopped (bench ser16to4 at tt, 23:48 UTC).

   Two frames of reset are kept. The block's transient ends 160 ps sooner, 1,947 time points against 2,027 at tt and 1,948 against 2,028 at ss_hot, and every figure came out as in the sign-off run except the clk_div period error, which moved by 0.0008 ps at tt and 0.0007 ps at ss_hot (runs of 23:45 and 23:51 UTC, schematic). In the register decks of the phase and enable kinds nothing was read before the clock's second edge, which was E1. E1 is now the clock's first edge, so each of those fifteen decks ends 160 ps (80 time points) sooner, 12,499 time points against 13,699 over the eighteen decks at tt and 12,469 against 13,677 at ss_hot, and every own time came out as before to the printed 0.1 ps at both corners. The capture clock first rises behind the divider's first toggle, so the capture decks are unchanged. Among the three tightest registers that the bench prints at ss_hot, word8 took the place of word10, which ties with it at a setup margin of 38.6 ps. At ff_cold and ff_hot the setup of the counter flop a2, printed among the three tightest, read 59.9 and 58.3 ps against 59.6 and 57.7 ps (runs of 00:00 and 00:04 UTC), because its D settles 0.6 ps earlier ahead of the first two ck0 edges after reset with the shorter reset at ff_hot. Its later edges, and every row's figure at those corners, came out as before. At ss_cold every figure came out as before but the clk_div period error (0.0007 ps), and at ss_hot with the wire loads doubled the bench gave the figures of the wire-load run of 2026-12-21 22:09 UTC (setup margin 17.01 ps, hold margin 56.17 ps, 00:07 UTC). The runs of the new bench took 124.6 to 204.4 CPU s a corner against 136.1 to 138.2 s in the sign-off run, on a machine shared with other runs, where two runs at tt with the same transient of the block took 120.5 and 174.8 CPU s (23:43 and 23:45 UTC), so the time points above are the firmer measure. Run back to back by hand at tt (00:20 to 00:25 UTC), the former transient of the block took 8,102 Newton iterations and 122.2 CPU s and the new one 7,790 and 116.3 CPU s. By these counts the bench saves about 4% of its transient and 9% of its register decks, about 8 CPU s a corner at the speed of the sign-off run. The last 50 ps of each register deck are read in the first round, by the widest hold offsets, and in the capture decks by clk_div, so they were left in.

Serialiser
----------

Slow first sizing
   With lvt switches and small pulse gates the output edges were 17.6 ps at tt. The switch gates had 16 to 20 ps edges and the switch drains added 18 fF to each output. The switches and the pulse and steering gates are slvt and wider.

Tail current spread
   The tail's drain dependence let the swing fall to 276 mV at ss_hot while ff_hot drew 2.2 mW. The switches were made larger against the tail, so that the tail node follows the output low level, with larger loads and a smaller tail. The fast corners still draw about 14% over the 2 mW and 1 mW budgets.

Slow bench clock buffer
   BUFx4 clock buffers gave 22 ps clock edges at ss_hot, which alone pushed the output edge past 15 ps. The bench uses BUFx6f, which gives 12 to 14 ps.

Operating point of the tail bias
   The run stopped on a singular matrix at vbs because the bias diode starts off. The bench sets ``.nodeset v(vbs)=0.4``.

Gap between windows
   A weak pulse-gate pull-down closed one lane before the next opened, which left the tail with no path and dipped the output by 23% between equal bits at tt. The series pull-down was widened, which brings the dip to 9.5% at tt and 4% at ss_hot.

Swing following the load resistor
   The tails carried a fixed current mirrored from the 50 uA reference into loads of rscale*288/size ohm, so the swing moved with rscale. In the crossed-corner runs of 2026-12-21 between 07:55 and 08:45 UTC (bench ``ser4to1``, ``signoff sim crossed/pintrel_crossed.toml``, nominal wire loads, schematic) it was 285.6 mV at ss_cold_low_rc and 271.1 mV at ss_hot_low_rc against 300 mV, and 382.2 mV at ff_cold_high_rc. A reference built from iref and a resistor would move with rscale in the same way. vbs now comes from a loop in the bias that holds the drop of a replica of one serialiser side at 0.484 vdd, a ratio of two resistors to the supply.

Swing loop with a single-stage amplifier
   The first loop had a five-transistor amplifier driving vbs directly. Operating points of the bias and the three serialisers held in one window (hand decks at all eleven corners, nominal wire loads, 2026-12-21 18:27 UTC, schematic) left the replica 11 to 17 mV off its reference, because the amplifier's gain was about 5, and the static swing spread from 300 mV at ss_hot_low_rc to 390 mV at ff_hot_high_rc. A pmos common-source stage was added behind the amplifier.

Swing loop with a 2-fin output stage
   With a 2-fin pull-up against the 1-fin sink, the first stage's output fell to 0.27 V at ss_hot_low_rc, where its input device sat in triode. In the same hand decks (2026-12-21 18:28 UTC), with the loop opened at the replica tail's gate in an ac analysis, the loop gain at dc was 2.5 dB at ss_hot_low_rc and 16.5 dB at ss_hot, and the static swing at ss_hot_low_rc was 292.6 mV. A 3-fin pull-up gave 43.5 dB at tt and 22.1 dB at ss_hot with phase margins of 88 and 94 degrees, and bench ``ser4to1`` then read 311.1 mV at ss_hot_low_rc and 316.7 to 355.1 mV over the five locked corners (runs of 2026-12-21 18:30 to 18:46 UTC, nominal wire loads, schematic).

Swing loop offset from mismatch
   That loop used 2-fin input devices, 1-fin loads and a replica of 5 tail fins. Hand decks that gave each device of the bias in turn a threshold offset of one sigma (34 mV over the square root of its fin count) and added the swing shifts in quadrature (2026-12-21 18:52 UTC, schematic) gave a swing sigma of 95 mV at tt and 77 mV at ss_hot, against 33.5 and 13.2 mV for the earlier fixed bias, whose 3-fin diode gave most of it. An offset at the amplifier's input moves the swing by twice as much, because the amplifier reads the middle of the replica load. The input pair now has 128 fins a side, the mirror is a stack of four 16-fin devices a side, and the replica has 10 tail fins. With the output stage of the next note the sigma is 26.1 mV at tt, 13.5 mV at ss_hot, 20.3 mV at ss_cold, 34.3 mV at ff_cold and 25.7 mV at ff_hot, against 33.5, 13.2, 19.3, 49.1 and 38.1 mV with the fixed bias. Most of it is now the replica tail's own offset against the serialiser tails, which a larger replica would lower at the cost of its current.

Phase margin of the wide amplifier
   The wider amplifier, with its output stage also stacked, raised the loop gain to 65 dB at ff_cold, and with 2 pF on vbs the phase margin there fell to 21 degrees (hand ac decks, 2026-12-21 18:57 UTC, schematic). vbs now carries 10 pF.

Stacked output stage
   With the output stage as two stacks of four devices, bench ``driver`` at ss_cold_low_rc stopped with "Transient op failed, timestep too small" (``signoff sim crossed/pintrel_crossed.toml driver --corner ss_cold_low_rc``, nominal wire loads, 2026-12-21 19:12 UTC, schematic). Two of the 39 operating points of its levels deck failed in dynamic gmin, true gmin and source stepping. The unit pulse deck of bench ``model`` at tt lost its operating point the same way (``signoff sim signoff/pintrel.toml model --corner tt``, 2026-12-21 19:16 UTC). Copies of that deck with one group of the amplifier at a time made of single devices failed the same way with a smaller input pair, a single-device mirror or a single-device amplifier tail, and passed only with single devices in the output stage. The output stage is now a 12-fin pmos over a 1-fin nmos, and the same deck found all 39 operating points in 20 s. The loop gain is then 49.7 dB at tt, 30.3 dB at ss_hot and 55.3 dB at ff_cold, the phase margin at least 63 degrees wherever the loop gain exceeds one (26 degrees at ff_cold with 2 pF), and a 2 uA step into vbs overshoots by 8% at ff_cold and not at all at tt and ss_hot. The figures of bench ``ser4to1`` with this loop are in the datasheet under Crossed corners.

Run time of bench ser4to1
   Each of the bench's two decks, one for each tap setting, ran 1,860 ps with a 1 ps step ceiling and found its operating point by dynamic gmin stepping on ngspice's default solver. The sign-off run's deck of taps 0 22 -10 at tt, run again by hand (2026-12-21 23:31 to 23:41 UTC, schematic), spent 1,539 of its 7,757 Newton iterations and 6.6 of its 38.3 CPU s on the operating point. With KLU, gmin stepping took 363 and 463 iterations in the two decks. Source stepping alone took 241 iterations with KLU in the first deck and gave the same figures within 0.005 mV and 0.0001 ps, but in the second deck it failed on a singular matrix in the bias (bench ser4to1 at tt, 23:38 UTC), so the decks keep gmin stepping. Step ceilings of 2, 1.5 and 1.25 ps moved the worst copy's edge at tt by up to 0.39, 0.18 and 0.12 ps and the swing by less than 0.2 mV. The decks now run on KLU with a 1.25 ps ceiling and stop two unit intervals after the last window opens at its source (1,780 ps), where the measurement needs 1.5 UI after the last window at the block, 1,729 to 1,736 ps over the five corners of the sign-off run. The deck of taps 0 22 -10 at tt then took 1,433 time points and 5,355 Newton iterations against 1,869 and 7,757 (run by hand, 23:42 UTC). Bench ser4to1 then moved its edge figure by 0.119 ps at tt, 0.01 ps at ss_hot, 0.03 ps at ss_cold and 0.09 ps at ff_cold and ff_hot, and its swing and power by 0.1 mV and 1 uW at most (runs of 23:53 to 00:12 UTC, schematic). The per-copy edges that it prints moved by at most 0.12 ps at tt and 0.06 ps at ss_hot. Its two decks at tt took 19.9 and 16.1 CPU s by hand against 38.3 s for the former deck, while the bench took 37.3 to 57.6 CPU s a corner on the shared machine against 46.5 to 47.3 s in the sign-off run.

Clock buffer
------------

Duty steps not binary across corners
   A first DAC of ideal capacitors behind transmission gates lost its binary weighting to the gates' channel and junction charge and to each tap's wire load, whose share moves with the corner. The middle step moved from +1.0 to -0.7 LSB between ff_hot and ss_cold. The DAC is now nmos varactors whose weights are fin counts of one device type.

Code moving the rising edge
   The reset driver shared its input node with the set path, so the code-dependent ramp kicked back through its gate-drain capacitance and moved the rising edge by 0.65 ps at ss_hot. The reset path sits behind its own input inverter.

Set racing a slow reset release
   The reset was released only when the heavily loaded ramp recharged, which at high codes came close to the set and moved the rising edge by up to 2.4 ps. The reset gate takes ckin directly, so its release is a fixed gate delay after the rising edge.

Late reset at code +31
   At ss_hot the reset arrived about 10 ps before the next rising edge and was released before the latch had turned over, so the last step grew from 0.36 to 0.48 ps. The reset is now not(ramp + ckin ck_late), with a small hold inverter.

Compressed top steps
   One-fin control-line drivers bounced under the varactor channel current and compressed the top steps by 16%. Each driver scales with its bit (1 to 32 fins), which leaves 4%.

Operating point with many instances
   The operating point of 17 instances at ss_cold failed with the default solver. The bench starts the transient with ``uic`` and leaves the first cycles out; the results match the operating-point run to 0.01 ps.

Code step at the crossed corners
   The code step follows the reset resistor (about as its 0.86th power) as well as the process. At the fast process with 0.735 V, 0 C and 1.1 passives it was 0.6185 ps against 0.6 ps allowed, and at the slow process with 0.665 V, 100 C and 0.9 passives 0.3151 ps, a spread of 1.96 to 1 against the 2 to 1 of the limits. The reset resistor went from 3100 to 2960 ohm, and the set resistor with it from 6200 to 5920 ohm to keep code 0 neutral, which centres the spread at 0.3037 and 0.5947 ps (0.4191 ps at tt, 0.3566 ps at ss_hot). The margin at those two corners is about 1%, so a step that follows the resistor less is still wanted.

Rising-edge skew under mismatch
   Bench ``duty`` gave 2.94 to 5.08 ps of rising-edge skew between adjacent phases over the corners against 0.7 ps, and 2.83 to 4.81 ps of window error against 2.7 ps. Its clock-path deck was run at tt with code 0 and the four clk_buf instances given explicit threshold offsets (one draw at the bench's sigma, and 10 mV steps on one device of each instance). The set path's trip gate moved the rising edges by 1.27 ps rms over the four phases of the draw, the output driver chain by 0.63 ps, the set ramp's drivers and varactors by 0.26 ps, the set inverter by 0.22 ps, the latch by 0.14 ps, the reset release by 0.02 ps and the serialiser and sensor loads by 0.01 ps, and the groups added up to the full draw within 0.05 ps. Per sigma of each device the largest shares were the trip gate's ramp-side pmos (0.079 ps/mV, 0.84 ps), its nmos (0.039 ps/mV, 0.59 ps), the first driver nmos (0.34 ps), the set inverter nmos (0.26 ps), the ramp pull-down (0.19 ps), the latch's set pmos (0.18 ps) and the second driver pmos (0.16 ps), 1.17 ps rss in all. The row allows about 0.24 ps rss over 8 seeds. The ramp's slope where the gate reads it is fixed by the delay that matches code 0, so only more fins lower the trip gate's share. Four changes were tried.

   The first gave the trip gate 4 times its fins. Its two devices then left 0.53 ps rss in the same deck.

   The second gave the trip gate 16 times its fins, the set inverter 6 times and the ramp drivers twice, replaced the ramp varactors (64 fins each) by 4-fin ones, so that the gate's input is most of the ramp's load, and took the set resistor to 3960 ohm to hold the delay. It also widened the latch's pull-ups to 24 fins, its reset pull-down to 12 and the first three driver stages two to three times. The set path then left 0.46 ps rss and the latch and driver stages 0.24 ps. Bench ``clk_buf`` met its rows (step 0.4289 ps at tt and 0.3622 ps at ss_hot, range 13.19 and 11.08 ps, rise shift 0.061 and 0.069 ps, edges 7.12 and 9.64 ps, 444 and 368 uW), but the step rose by 2.3% at tt, which would take the fast crossed corner past 0.6 ps. The latch and driver changes alone moved it the same way (0.4283 ps) and the set path alone did not (0.4194 ps), so the latch and driver went back.

   The third was a copy of the original set path at 8 times its fins and an eighth of its resistance (740 ohm), with the latch and driver of the second. It took 461 uW at tt and put code 0 12 ps off neutral, because the drivers' own resistance then set less of the delay, and it was dropped before a mismatch run.

   The fourth, which was kept until the set path was rebuilt from inverters (below), is the set path of the second with the original latch and driver and a 3360 ohm set resistor. In the clock-path deck the set path leaves 0.41 ps rss and the eight largest devices 0.59 ps. Bench ``clk_buf`` gave a step of 0.419 ps at tt and 0.3558 ps at ss_hot against 0.4191 and 0.3566 ps before, a range of 12.84 and 10.89 ps, a rise shift of 0.031 and 0.072 ps, edges of 7.92 and 10.79 ps (7.91 and 10.8 ps before), 383 and 320 uW against 247 and 204 uW, and a code-0 error of -0.67 and -0.53 ps against -0.72 and -0.89 ps. The clock input carries 65 gate fins against 49. Bench ``duty`` gave a rising-edge skew of 2.30 ps at tt and 3.17 ps at ss_hot against 3.42 and 5.08 ps before, and a window error of 2.29 and 3.11 ps against 3.51 and 4.11 ps, so the window row is met at tt. The other corners were not run. At ss_hot seed 3 set dcc_fail on ck270, whose chop trip points lay 9.40 ps apart, 26.7 codes at its 0.352 ps step against 24 allowed, so that phase kept code 0 and the residual row read 3.33 ps. With the original set path, the drive and comparator runs of the same seed put them 9.04 ps apart at a 0.353 ps step, 25.6 codes, so at the re-centred step this seed's comparator offset (-14.4 mV) breaks the 24-code rule either way, and the wider set path adds 0.36 ps to it. The loop itself was not run with the original set path. An earlier run at ss_hot with the 3100 ohm reset resistor passed with 9.24 ps at a 0.371 ps step. What is left comes mostly from the first driver stage (0.34 ps), whose widening moves the code step, and the trip gate (0.34 ps).

Code range at the crossed corner and with doubled wire loads
   Bench ``duty`` at the crossed corner ss_hot_low_rc (run of 2026-12-21 13:16 UTC, schematic) left 9.87 ps with dcc_fail on four phases. The errors at code 0 were 8.25 to 9.76 ps, 4 ps injected and 4.3 to 5.8 ps of clk_buf's own, so the trip codes fell at -32 to -37 at a step of 0.30 ps. At ss_hot with doubled wire loads (run finished 15:01 UTC) the settled codes ran 4 to 10 codes further negative than with nominal loads, ck0 of seed 4 ended in dcc_fail and the residual read 8.45 ps. The delay at code 0 came from two RC ramps with different loads, the set ramp into a trip gate and the reset ramp into the varactors, so the balance moved with the resistor scale, the capacitor scale and the wire load. The code must cover the worst error at code 0, the 4 ps injected, 12 steps of accepted sensor offset and half a step. The set path is now built from inverters and the reset ramp is discharged by two stacked devices with no resistor, as described in the next entry.

Set path of inverters
   The rising edge now passes a chain of inverters, and the reset ramp is discharged through stacked nmos devices. The attempts below ran the deck of bench ``clk_buf``, built by its own functions outside sign-off with the ser16to4 pin load held at its tt value of 2.656 fF, on 2026-12-21 between 18:31 and 18:58 UTC (schematic), with the latch pull-ups at 16 fins, its reset pull-down at 8 and the first three driver stages at 12/10, 28/24 and 52/42 fins. The figures are the error at code 0 at tt, ss_hot and ff_cold.

   A four-device stack of 8-fin devices with five inverters gave a step of 0.68 ps and a high time of 130.5 ps at code 0 against 81.2 ps at the input at tt, and code +31 lost its pulse. Two stacked 6-fin devices gave a step of 0.42 ps, and with eleven inverters the error at code 0 was +13.3 ps at tt.

   Fifteen plain inverters gave +0.21, -4.07 and +2.51 ps with a step of 0.411, 0.469 and 0.423 ps. The inverters slow down by 1.32 times from tt to ss_hot and speed up to 0.81 times at ff_cold, while the varactor ramp moves by only 1.14 and 1.03 times, so the two paths part by several ps over the corners. The chain also had 79 devices.

   Nine inverters with a 32-fin nmos varactor on each of the four nodes that fall on the rising edge of ckin gave +9.11, +9.54 and +8.83 ps, so the varactor load follows the ramp far better than gate delay. With two stacked pull-downs in the four loaded stages it gave +0.49, -1.49 and +1.09 ps, because the stacks slow down with the corner like gate delay. With 84-fin varactors and single pull-downs it gave +3.13, +3.23 and +2.86 ps.

   The netlist with 104-fin varactors but the latch and driver sizes of the plain path (8-fin latch pull-ups) gave -5.60 ps at tt and -7.83 ps at ss_hot (``signoff sim`` of bench ``clk_buf``, 18:58 to 19:02 UTC). With the larger latch and drivers and 112-fin varactors it gave -2.63, -3.42 and -2.45 ps (19:03 to 19:09 UTC), and with 98-fin varactors +0.33, -0.09 and +0.11 ps (19:09 to 19:15 UTC), and -0.09 ps at ss_hot_low_rc. At ss_hot with doubled wire loads that netlist lost the pulse at code +31 (19:15 UTC). Its error at code 0 was -0.25 ps there, but the ramp at code +31 needed longer than the low half of ckin to reach the reset gate's threshold, and the rising edge of ckin recharged it first. The step at ss_hot had already grown to 0.574 ps in its top segment for the same reason. reset_in is now the NAND of ckin and set_d, so the ramp keeps discharging until about half the set path after the rising edge of ckin, and ck_late, which follows reset_in, releases the reset correspondingly later. With that change the pulse at code +31 returned at ss_hot with doubled wire loads (step 0.412 ps, error at code 0 -0.14 ps, 19:21 UTC), and the error at code 0 at tt rose to +0.93 ps, which the 100-fin varactors of the kept netlist centre.

   The kept netlist gave the figures below in bench ``clk_buf`` (``signoff sim``, 2026-12-21 19:24 to 19:43 UTC, schematic). Every row of the block is met at every corner, and the error at code 0 leaves at least 0.66 ps of the 1.55 ps allowed.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Wire load
        - Step (ps)
        - Range (ps)
        - Rise shift (ps)
        - Edge (ps)
        - Power (uW)
        - Error at code 0 (ps)
      * - tt
        - 1
        - 0.4004
        - 11.90
        - 0.047
        - 7.37
        - 398
        - +0.51
      * - ss_hot
        - 1
        - 0.4075
        - 12.16
        - 0.066
        - 10.05
        - 327
        - -0.36
      * - ss_cold
        - 1
        - 0.4106
        - 12.53
        - 0.075
        - 8.34
        - 318
        - +0.89
      * - ff_cold
        - 1
        - 0.4198
        - 13.04
        - 0.006
        - 6.17
        - 503
        - +0.25
      * - ff_hot
        - 1
        - 0.4171
        - 12.41
        - 0.018
        - 7.23
        - 519
        - +0.17
      * - ss_hot
        - 2
        - 0.4113
        - 12.49
        - 0.060
        - 10.09
        - 336
        - -0.64
      * - ss_cold
        - 2
        - 0.4153
        - 13.06
        - 0.071
        - 8.39
        - 326
        - +0.47
      * - ss_hot_low_rc
        - 1
        - 0.4075
        - 12.16
        - 0.066
        - 10.05
        - 327
        - -0.36

Rising-edge skew of the set path of inverters
   The set path of inverters cured the code range but not the rising-edge skew. In the sign-off run of 2026-12-21 21:49 UTC (schematic, 8 mismatch seeds) bench ``duty`` gave a skew of 2.516 ps at tt, 4.621 ps at ss_hot, 3.623 ps at ss_cold, 1.908 ps at ff_cold and 2.086 ps at ff_hot, against 2.30 and 3.17 ps at tt and ss_hot with the earlier RC set path, and window errors of 2.429, 3.033, 2.89, 1.731 and 1.733 ps. The edge now crosses fourteen thresholds (nine inverters of 12 to 20 fins a device, the latch and four driver stages), four of the inverters drive 100-fin varactors, and the slow corners turn each threshold offset into more delay. No breakdown by device was run on this chain. The skew row needs wider devices in the set chain, with the varactors scaled with them to keep the balance at code 0, or fewer stages between ckin and the latch; neither was run. Both rows stay on ``signoff/pending``.

Drive-run timing of bench duty behind the slower clock path
   With the set path of inverters, bench ``duty`` at the crossed corner ss_hot_low_rc stopped in the drive run of seed 1 (19:31 UTC, schematic). While ck90 was sensed in chop state 0, the window's first drive edge came 149.5 ps after the change of ds_chop, 0.5 ps after the window opened, and it was 0.217 ps off its copy a period later. Its clock edge had come only 116 ps after the change, while the sensor's select and chop lines were still settling. In the state that changes the codes, the first edge in the window was 0.068 ps off its copy. At ss_hot (19:51 UTC) and at ss_hot with doubled wire loads (19:53 UTC) the drive run stopped the same way, with 0.216 ps on ck90 and 0.098 ps on ck0. At tt (19:45 UTC), at ss_cold (20:10 UTC) and at ss_cold with doubled wire loads (19:55 UTC) the bench ran through with residuals of 0.45, 0.58 and 0.60 ps, no dcc_fail, rising-edge skews of 1.94, 2.65 and 2.65 ps and window errors of 1.90, 2.54 and 2.53 ps. The settled codes lay between -23 and +17.

   The clock path is slower at the slow corners than before, because the inverter chain follows gate delay where the earlier set ramp followed the resistor and capacitor scales. The delay at code 0 from the source clock is 82.0 ps at tt and 104.4 ps at ss_hot against 78.4 and 90.5 ps with the earlier set path (bench ``clk_buf``). The drive run's changes and windows are timed against that delay and need about 14 ps more at ss_hot, or a clock path that is that much faster. A copy of the bench outside the project, with the window opening 98 ps after the source edge instead of 84 ps, ran at ss_hot (20:03 UTC, schematic). The check on ck90 then passed, but the state that changes the codes stopped with the first window edge of ck270 0.068 ps off its copy, as at ss_hot_low_rc, so the pulses behind a change of both code and selection still move by about 0.06 ps from the first to the second period there against the 0.05 ps that the bench allows. clk_buf alone settles within 0.002 ps one period after a code change at ss_hot, in a deck with one instance, a 22 fF load and code 5 changed to 13, and the cause in the lane's clock path has not been found. The bench itself has not been changed.

Run time of bench clk_buf
   The code sweep ran 660 ps with a 1 ps step ceiling on ngspice's default solver. The sign-off run's deck at tt, run again by hand (2026-12-21 23:30 to 23:33 UTC, schematic), took 675 time points and 2,474 Newton iterations, and factoring and solving its 7,729 equations took 7.7 of its 94.5 CPU s. A 2 ps ceiling took 1,389 iterations but moved the edge figure by 0.39 ps and the error at code 0 by 0.28 ps, and 1.5 ps moved them by 0.22 and 0.08 ps with 1,628 iterations, so the step stays at 1 ps. The last pulse that the bench reads falls through 10% of the supply at 542 ps at tt, 570 ps at ss_hot and 526 to 561 ps at the other corners of the sign-off run, so the sweep now stops at 600 ps and runs on KLU. A run cut short of that pulse fails on the missing crossing. Run back to back by hand at tt (00:25 to 00:27 UTC), the former sweep took 2,474 Newton iterations and 86.9 CPU s, 7.3 s of it in factoring and solving, and the new one 2,252 iterations and 66.5 CPU s, 2.2 s of it in factoring and solving. The sweep then took 613 time points against 673, and bench clk_buf gave every figure of the sign-off run at all five corners (runs of 23:53 to 00:17 UTC, schematic). The bench took 92.8 to 120.3 CPU s a corner on the shared machine against 89.4 to 99.1 s in the sign-off run, and about a third of it is the ser16to4 clock-pin run, which was not changed.

Duty sensor
-----------

Threshold mismatch ahead of the chopper
   The first front end formed the true side of each phase through two inverters and the complement through an always-on pass gate and an inverter, 4 and 5 fins each, all ahead of the chopper. Every threshold that a clock edge crosses turns its mismatch into duty error, and what chopping left spread by about 0.4 ps (one sigma over seeds 1 to 8 at tt, in short decks of the sensor alone on clock ramps of 6.7 ps), against 0.25 ps. Most of it came from the second stage, whose input edges are slower than the clock's. The true side is now the clock net itself through the chopper's pass gates, with no threshold, and the complement is one inverter on the clock net. In the same decks that inverter left 0.27 ps at worst over the eight seeds at ss_hot with 16 and 13 fins, and 0.17 ps with 30 and 23 fins. At 29 and 23 fins it puts about 5 fF on each clock net, about as much as the main serialiser's clock pins, and the slowest clock edge at tt moved from 6.75 to 7.9 ps (bench ``clk_buf``).

Complement error against the clock edge rate
   Sized on ideal clock ramps, the complement inverter left 0 to -0.02 ps over tt, ss_hot and ff_cold. Behind clk_buf with its serialiser loads it left -0.22 ps at ss_hot and +0.02 ps at ff_cold, because what it leaves moves with the edge rate of the clock, and the chop-averaged trip points of bench ``duty`` sat 0.19 ps off on average over its seeds at ss_hot. A capacitor that slowed the complement towards the clock's edge rate narrowed that spread by less than 0.03 ps and was not kept. With 28 and 23 fins, what is left without mismatch behind clk_buf is -0.07 ps at ss_hot, -0.04 ps at ss_cold, +0.02 ps at tt, +0.01 ps at ff_hot and +0.09 ps at ff_cold, and with 30 and 23 fins -0.22 ps at ss_hot, -0.08 ps at tt and +0.02 ps at ff_cold. The inverter has 29 and 23 fins, between the two, which was not run behind clk_buf.

Operating point of the unit-pulse deck
   With an idle sensor on the clocks of each copy, the unit-pulse deck's transient operating point failed at tt after source stepping ("Transient op failed, timestep too small"), with 28, 29 or 30 fins in the complement inverter and the current clk_buf, while its ac operating point converged. A nodeset on the sensor's set-reset latch did not help. Without the sensor the same deck converges, and the lane deck with the sensor converges by dynamic gmin stepping. The unit-pulse deck carries no sensor, so its clocks lack the sensor's 5 fF a phase that the lane carries.

Slicing against a reference
   Chopping each phase against a fixed half-supply reference, with the complement formed in a differential slicer after the selector, leaves no threshold ahead of the chopper. It was tried with a compensated capacitive divider on each clock and with resistor-loaded and complementary slicers. At 0.7 V the slicer outputs either stayed above the threshold of the CMOS stage that follows, so the drive signals did not switch, or moved in common mode with the clock swinging against a fixed reference, so the two drive signals were no mirror images and chopping left 4 ps or more. It was not kept.

Strobe case pulled by the bench clocks
   The block bench first preset the filter 0.5 ps of duty error apart and strobed 1 ns later. The bench clocks leave their kit buffers with several ps of duty error, which pulled the filter through zero before the strobe, so one case decided the other way. The filter is now preset 2 ps apart and strobed 0.5 ns after the start.

Duty bench
----------

Drive mean after a change of sel or chop
   A change of ds_sel or ds_chop cuts short the drive pulse in flight, so a mean over one period that starts 40 ps after the change read the selector's error up to 20 ps wrong at tt. At ss_hot the mean still moved by 0.1 ps in a window opened 170 ps after the change, and it came within 0.05 ps of its final value only about 200 ps after it, because the sensor's select and chop lines settle slowly. Each window now opens 240 ps after the change, and the mean over a second window 10 ps later must agree within 0.05 ps or the bench fails. The bench has since replaced the fixed wait with changes timed against the clock edges, and the second mean with a check that the window's first drive edge comes one period ahead of its copy within 0.05 ps.

Time step of the transistor runs
   With a 3 ps step limit the high times moved by up to 0.1 ps from one period to the next. At 2 ps they read within 0.03 ps of a 1 ps run at two thirds of its CPU time, and every run of bench duty takes 2 ps. The duty loop on transistors takes 3 ps, because its filter averages over the 680 periods of a decision.

Comparator runs stopped on a small time step
   A run with the clocks held and the filter preset stopped on a too-small time step at 15 ps (seed 2, tt) at a 5 ps limit, while the same deck ran at a 2 ps or 4 ps limit, and at ff_cold four of seven such runs of one seed stopped. These runs now take a 2.5 ps limit, and a run that still stops this way is made once more with half the limit, which the bench prints.

Undecided comparator at ss_hot
   Near its threshold the comparator regenerates slowly, and one bisection run at ss_hot (seed 3) still read ds_out at 0.256 V 120 ps after the strobe, which the bench refuses as undecided. ds_out is now read 280 ps after the strobe.

Clock sources with breakpoints
   PWL clock sources put a breakpoint on every edge, which cuts the time step. The phases now come from behavioural sources without breakpoints, a sine with a moved threshold, which cut the drive and comparator runs of one seed from 78.5 to 68.8 CPU seconds at tt with the drive run 80 ps longer in the second.

True duty error read from a pulse in flight
   The drive run took each phase's true duty error from the clock pulse nearest the middle of the averaging window. In every chop-low state that pulse was still high when the next change of ds_sel or ds_chop arrived, and the change reaches the clock nets through the sensor's front ends and moved the pulse by 0.1 to 0.17 ps. A pulse in flight at a code change moved by up to 2.4 ps. The chop-low trip points were therefore 0.1 to 0.2 ps low, the chop residual 0.05 to 0.10 ps low, and ck0 of seed 3 at tt showed a code step of 0.56 ps where its clean pulses give 0.44 ps. The true error now comes from each phase's last whole pulse that falls one edge before its state ends, and the errors of one phase then agree within 0.01 ps over the states of a run. The bench has since replaced that pulse with the two clock edges behind the window's own drive edges, and takes the code steps from the whole pulses that rise settled after a change and fall before the next one. On the stored netlists of the sign-off runs the worst chop residual is 0.44 ps at tt and 0.47 ps at ss_hot against 0.38 and 0.40 ps before, and the worst residual 0.59 and 0.77 ps against 0.92 and 0.77 ps (``python -m bench.duty`` with the netlists and corner headers of those runs, in runs outside sign-off on 2026-12-21, schematic).

Run time of bench duty
   The plan gives bench duty 6 CPU minutes a corner, and it takes 12 to 15. In a profile of the drive run of seed 1 at tt nearly all of its 1,826 time points sat at the 2 ps limit, with 7,396 Newton iterations, and device evaluation took 70.5 of 77.4 s. KLU took 2.5% less. The drive run took 60 to 70% of a seed's time at tt and ss_hot, the seven comparator runs 22 to 29% and the settled-code run 8 to 11%. The comparator now runs only the five bisection levels, because the bracket must have a 0 below and a 1 above in any case, which gives the same thresholds as the seven runs for 8 of 8 seeds at ss_hot and 7 of 8 at tt, where one decision 2 mV from the threshold flipped with the common mode that the new schedule reads. Such a flip moves both trip points of a phase by one bracket (0.5 ps) in opposite directions and leaves the chop residual as it was. The drive run steps all four phases in chop low and then in chop high, so the change of chop, which needs the longest wait, comes once. It waits 220 ps after the start and after a change of ds_sel and 240 ps after the change of chop, and the run is 3,280 ps long against 3,540 ps. The selector errors move by at most 0.056 ps from those of the old schedule re-read with the new pulse choice. The bench then took 740 CPU s at tt and 736 s at ss_hot against 728 and 814 s in the sign-off runs, on a machine that ran the old drive deck of seed 1 at tt in 77 s against 65 s in the sign-off run. The wait after a change belongs to the sensor. Its select and chop lines settle within 80 ps (the period mean of chopb is within 0.2 mV of its final level 80 ps after a change of chop at tt), but the first drive edge of each polarity that the newly selected branch makes after that is up to 0.26 ps off the later ones, and it can come up to a period after the change. A wait of 180 ps after a change of ds_sel failed the 0.05 ps check at ss_hot (0.069 ps, seed 1, ck180 in chop high, where the change, which also moved the codes, fell on a rising edge of ck180). Without any wait the eight windows, the comparator and the settled-code run would still take about 53 CPU s a seed and 440 s a corner by the profile, so the plan's 45 s a seed needs fewer device evaluations a state, not only a faster sensor.

Trip codes too far apart at ss_hot
   With clk_buf's set resistor at 3360 ohm and its reset resistor at 2960 ohm, ``signoff sim signoff/pintrel.toml duty --corner ss_hot`` (run outside sign-off on 2026-12-21, schematic) set dcc_fail for ck270 of seed 3, and its residual of 3.33 ps misses the 2 ps row. Its trip points lie at -4.61 and 4.79 ps, 26.7 codes apart at its code step of 0.352 ps against the loop's 24, because the comparator's offset of -15.9 mV and a selector error of 2.7 to 2.9 ps in each chop state add. With the clk_buf and duty_sensor netlists of the earlier sign-off run the same seed had a step of 0.37 ps and settled. At tt the same tree met every duty row but the rising-edge skew (residual 0.48 ps, chop residual 0.23 ps, skew 2.30 ps, windows 2.29 ps, run outside sign-off the same day). The comparator's input pair was then raised from 16 to 64 fins and its latch devices from 4 to 16, which takes its offset to about 7 mV rms. Bench duty at ss_hot then gave -7.63 mV for seed 3, trip points of ck270 7.41 ps apart (21 codes), no dcc_fail and a residual of 0.61 ps at the worst phase and seed (run of 2026-12-21 09:58 UTC, schematic).

Run time of bench duty with timed changes
   Bench duty took 56.5 CPU minutes over five corners in the sign-off run of 2026-12-21 10:47 UTC against the plan's 30, with waits of 220 to 240 ps after each change. Drive runs of seed 1 with 800 ps states at tt, ss_hot, ss_cold and ff_cold, with the sensor's enable and chop lines written out, showed that a new selection reaches the sensor 21 to 41 ps after a change of ds_sel or ds_chop. Drive edges behind clock edges less than about 120 ps after that were off by up to 7 ps at first and 0.3 ps later on, and all later ones were within 0.02 ps. Clock edges at the serialiser inputs moved by up to 0.1 ps within 110 ps of a change of ds_sel or ds_chop, and pulses by up to 0.03 ps within 180 ps of a change of code. Each change now comes 65 ps ahead of a source edge of the newly sensed phase, the window opens 84 ps after that edge, every change flips one control bit, the codes change once, and the first window opens on the second pulse of ck0. The true error comes from the two clock edges behind the window's own drive edges, and the code steps from pulses that rise 130 ps after a change of ds_sel or ds_chop (200 ps after the change of code) and fall before the next change. The drive run is 2,789 ps long against 3,280 ps. With 800 ps states in the same order, the selector errors read at the windows agreed within 0.005 ps with those read up to 400 ps later at tt and ss_hot.

   The 10 ps check does not see any of this. In the runs at tt and ss_hot no drive edge fell in either of the two slots that it compares, in any of the 128 windows, and in the sign-off run this was so for 6 of the 8 windows of seed 1 at tt and 7 of 8 at ss_hot. A check that compares each window's first drive edges with the same edges a period later would need about 65 ps more a state.

   The drive run started the filter at 0 V, and it charged all through the run. Its load on the two drive inverters moved the sensed means of ck0 of seed 1 by 0.07 ps at tt and 0.13 ps at ss_hot, in opposite directions in the two chop states, and left a drift of about 0.01 ps a nanosecond, so a state's reading depended on its place in the run. The filter now starts at vdd/2. From the sign-off run the trip points then moved by up to 0.09 ps at tt and 0.17 ps at ss_hot, the mean of a phase's two trip points by up to 0.012 and 0.020 ps (worst chop residual 0.2319 against 0.2315 ps at tt, 0.3992 against 0.3905 ps at ss_hot), and the loop settled one code away on 4 of the 32 phases at each corner, which left the worst residual, skew and window error as they were. Seed 3 at tt read its comparator threshold one bracket lower (-8.69 against -4.29 mV), because the drive's common mode, which the comparator runs take, is now 14 mV higher, and the decision 2 mV from the threshold flipped. The code steps moved by up to 0.006 ps at tt and 0.0007 ps at ss_hot, and the errors at code 0 by up to 0.073 and 0.009 ps. At tt a clock pulse at one code depends on the run's history by up to 0.06 ps (ck270 of seed 4 at the low codes read -3.78 to -3.80 ps in the first 1.1 ns of the new run and -3.74 ps in the later states of the sign-off run), and the new run takes all its low-code pulses in its first half.

   ds_out rose 143 to 199 ps after the start of a comparator run at the five corners, and 211 ps after it at ss_hot 30 uV above the threshold. The comparator runs now end at 280 ps instead of 360 ps, which gave the same decisions and the same filter difference at the strobe on all 200 comparator decks of the sign-off run. With a 5 ps step limit 30 of those decks stopped on a too-small step, with 4 ps 4 of 80, and at 4 ps one decision at ss_cold flipped, so the limit stays at 2.5 ps. KLU halves the factor time, about 2% of a run, with waveforms within 40 nV of the default solver.

   Bench duty then took 570.5 CPU s at tt and 599.0 s at ss_hot against 700.0 and 683.1 s in the sign-off run (runs of 2026-12-21 12:48 and 12:56 UTC, schematic). The CPU time of one drive deck varied from 33 to 50 s on this machine, so Newton iterations are the firmer measure: seed 1 at tt took 5,977 against 6,994 in the drive run, 377 against 442 in a comparator run and 989 in the settled-code run as before, 13% fewer a seed. The plan's 6 minutes a corner is still missed. Each state needs about 150 ps for the sensor to settle and 170 ps for its window and check, each 2 ps step takes about 4 Newton iterations of 590 devices, and the ser16to4 pin load run takes about 33 s of each corner.

Settled check that could not fail
   The drive run compared each window's mean with the mean over the period 10 ps later. The two differ only by what happens in the first and last 10 ps, and in the runs of 2026-12-21 12:48 (tt) and 12:56 UTC (ss_hot) no drive edge fell there in any of the 128 windows, so the check passed by seeing nothing. The check now takes the first edge of the drive difference in each window, which is the edge nearest the change, and fails unless the next edge of the same direction comes one period later within 0.05 ps and before the next change can reach the drive. Over the 8 seeds that edge came 34 to 43 ps after the window opened at tt and 57 to 69 ps at ss_hot, and with the wire loads doubled it came 7 to 8 ps later at ss_hot (wire-load run of 2026-12-21 09:38 UTC against the same netlists with nominal loads). The window and its check therefore take 245 ps instead of 170 ps. A change to a phase 40 ps away now waits about 40 ps longer for a source edge than the other changes, and the order of the states already has the fewest such changes that a single change of code allows. The drive run is 3,398 ps long against 2,789 ps, and seed 1 at tt took 7,242 Newton iterations against 5,977. The window's second edge is not compared, because its copy would take about 80 ps more a state.

   In the long runs of seed 1 with 800 ps states (2026-12-21 12:47 UTC, schematic), the first edges matched their copies within 0.001 ps at tt and 0.010 ps at ss_hot. Windows opened 80 ps early take in the last unsettled edge, and they failed the check in all 7 changed states at tt and in 5 of 7 at ss_hot, by 0.05 to 0.32 ps.

   Bench duty then found edge shifts of at most 0.002 ps at tt and 0.011 ps at ss_hot over 64 windows each, the same comparator thresholds and the same settled codes (runs of 2026-12-21 13:33 UTC, schematic). The residual, skew and window rows read as before (0.4819, 2.298 and 2.294 ps at tt, 0.6143, 3.166 and 3.114 ps at ss_hot). The chop residual read 0.2361 ps at tt and 0.4132 ps at ss_hot against 0.2319 and 0.3992 ps, because the mean of a phase's two trip points moved by up to 0.006 and 0.015 ps with the longer states. The bench took 583.4 CPU s at tt and 551.1 s at ss_hot against 570.5 and 599.0 s. By Newton iterations a seed now takes about 14% more, which the spread of CPU time on this machine hides.

Run time against the plan's 30 minutes
   Bench duty took 649.9 CPU s at tt and 624.2 s at ss_hot (runs of 2026-12-21 18:24 and 18:37 UTC, schematic) against the plan's 6 CPU minutes a corner. Counted in Newton iterations, seed 1 at tt spends 7,242 on its drive run (1,756 time points), about 400 on each of its five comparator runs (134 time points up to 280 ps) and 989 on its settled-code run, so the drive run takes about 71% of a seed, the comparator runs 20% and the settled-code run 10%. The ser16to4 pin-load run adds about 33 CPU s a corner, and each ngspice start about 0.4 s. Three cuts were tried on the stored decks of seed 1 at tt.

   A 2.5 ps step limit in the drive run took 1,415 time points against 1,754, but it moved the true errors of the sensed phases by up to 0.13 ps, the sensed errors by up to 0.15 ps and the code steps by up to 2.2% (ck0 0.4167 against 0.4260 ps), more than the 0.05 ps that the settled check allows. It was not kept.

   A reltol of 2e-3 and of 4e-3 in the drive run moved no sensed error, true error or edge shift by more than 0.004 ps, but took 7,188 and 6,965 Newton iterations against 7,242, while the CPU time of the same decks spread from 41 to 55 s on this machine. Keeping only the ten written vectors gave the same waveform to the last digit, and its CPU time fell within the same spread. Neither was kept.

   The comparator runs now end as soon as the strongarm's two sides lie within a tenth of the supply of opposite rails and ds_out agrees with them. The strobe stays high to the end of the run, so the decision can no longer change. The five decks of seed 1 at tt then ended 144 to 171 ps after the start instead of 280 ps, the second took 304 Newton iterations against 404, and every decision came out the same with the filter difference at the strobe 5 uV off, because the time points differ. ngspice logs such a stop as a paused analysis, so the bench takes a paused run only when its log names the stop condition and holds no other failure. The first bench run with the stop failed at tt on that log line after 180.5 CPU s (2026-12-21 19:19 UTC), and the check was added after it. Bench duty then took 584.5 CPU s at tt and 545.5 s at ss_hot against 649.9 and 624.2 s (runs of 2026-12-21 19:24 and 19:31 UTC, schematic). All 40 comparator runs of each corner ended early, 139 to 186 ps after the start at tt and 154 to 221 ps at ss_hot. The comparator thresholds moved by at most 0.005 mV, the trip points by at most 0.0005 ps, and the settled codes, the residual, chop residual, rising-edge skew and window error of every seed and dcc_fail came out as before at both corners. By Newton iterations a seed takes about 5% less, and the rest of the difference in CPU time is the spread of this machine.

   The drive runs alone take about 58,000 Newton iterations a corner, about 360 CPU s at tt, which is the plan's whole budget for the bench. Each of the eight states needs about 150 ps for the new selection to settle in the sensor and 245 ps for its window and the check, and each 2 ps step about 4 Newton iterations of 590 devices, so a shorter drive run needs a sensor whose select and chop lines settle sooner. The schedule of the drive run (SETTLE_LEAD, WINDOW_OPEN, FIRST_DRIVE_EDGE, CLOCK_SETTLE and CODE_SETTLE) follows the delays of the present clk_buf and has to be checked again when the clock buffer changes. The comparator's stop does not depend on them, because its runs hold the clocks.

Drive run timed for the earlier clock path
   With clk_buf's rising edge through nine inverters, the clock path from the bench's source clocks to the serialiser clock inputs is about 14 ps slower at ss_hot, and bench duty stopped in the drive run of seed 1 at ss_hot, at ss_hot with doubled wire loads and at ss_hot_low_rc (runs of 2026-12-21 19:51, 19:53 and 19:31 UTC, schematic). Each change came 65 ps ahead of a source edge of the newly sensed phase and each window opened 84 ps after that edge. With ck90 sensed in chop low, the window's first drive edge came 0.6 ps after the window opened and 0.216 ps off its copy. It was the drive edge behind a clock edge 116 ps after the change, which the window had left out while the clock path was shorter.

   A copy of the bench with the windows opening 98 ps after the source edge passed that state at ss_hot and stopped at ck270 in chop low with 0.068 ps. That state also changes the codes, and its first drive edge followed the fall of a ck270 pulse that was already in clk_buf when the codes changed. Such pulses fall up to 7 ps off at ss_hot, and this one still fell 0.065 ps off the next. With the window moved to the pulse after it, which entered the clock path 54 ps after the new codes, the clock edge agreed with its copy within 0.04 ps, but the drive edge behind it was 0.211 ps off (0.144 to 0.176 ps for seeds 2 to 4), because the pulse in flight ahead of it was 7 ps short and the sensor's drive edge follows the low time before it. Pulses that entered 20 ps after the new codes still gave 0.032 to 0.058 ps over seeds 1 to 3. The sensor's select and chop lines were not the cause, because in every other state the first drive edges matched their copies within 0.004 ps in the same runs (2026-12-21 20:21 and 20:26 UTC, ss_hot, schematic).

   The drive run is now timed against the clock edges at the serialiser inputs. A 500 ps run of the drive deck of seed 1 with the first state held measures each phase's rising and falling delay from its source edges, 120.3 to 131.2 ps at ss_hot, at the start of every bench run. Each change comes 178 ps ahead of a clock edge of the newly sensed phase, and its window opens 25 ps ahead of that edge, which are the margins that the old offsets gave at ss_hot. The new codes come at least 100 ps ahead of the pulses that hold the window's first clock edge and the one before it. Where that falls ahead of the change of ds_sel, the codes change on their own after the previous state's check, and the code steps of that state take only pulses that fall before the new codes. Over the 8 seeds at ss_hot the falling delays of the drive runs spread by up to 5 ps, the first drive edge came 54 to 63 ps after its window opened and the drive edge before it 16 to 28 ps ahead, and every first edge matched its copy within 0.009 ps (run of 2026-12-21 20:29 UTC, schematic). The drive run is 3,572 ps long at ss_hot against 3,398 ps, with 1,848 time points in seed 1 against 1,753.

   Bench duty then ran through at every corner with no dcc_fail, and its largest edge shift was 0.009 ps at ss_hot and at ss_hot_low_rc, 0.031 ps at ss_hot with doubled wire loads (ck270 in the state with new codes) and 0.002 ps or less at tt, ss_cold, ff_cold and ff_hot. The clock path delays were 98.2 to 104.5 ps at tt, 115.2 to 123.1 ps at ss_cold, 78.8 to 88.5 ps at ff_cold and 84.9 to 94.9 ps at ff_hot. At tt and ff_cold the drive run is 3,545 and 3,529 ps long, about a period longer than with the old offsets, because the new codes need their 100 ps. The figures of the runs (2026-12-21, schematic) are:

   ============================  =========  ========  ========  =======  ======  =========  =====
   Corner                        Start UTC  Residual  Chop      Skew     Window  dcc_fail   CPU s
   ============================  =========  ========  ========  =======  ======  =========  =====
   ss_hot                        20:29      0.4834    0.3576    4.608    3.030   0          646.9
   ss_hot_low_rc (crossed)       20:36      0.4834    0.3712    4.608    3.030   0          589.3
   ss_hot, wire loads doubled    20:42      0.4888    0.4409    4.916    2.968   0          566.2
   tt                            20:47      0.4715    0.1997    2.516    2.446   0          598.9
   ss_cold                       20:52      0.6011    0.2706    3.626    2.913   0          604.9
   ff_cold                       20:58      0.4729    0.1661    1.922    1.775   0          595.5
   ff_hot                        21:03      0.4333    0.2000    2.100    1.727   0          676.4
   ============================  =========  ========  ========  =======  ======  =========  =====

   Residual, chop residual, skew and window error are in ps. The mismatch draws differ from those of the runs before 20:00 UTC, because the bias block of the netlist has changed, so the residuals and skews do not compare seed for seed with them. The bench took 598.9 CPU s at tt against 639.4 s with the earlier schedule on the same clock buffer (19:45 UTC), although its drive run of seed 1 has 1,833 time points against 1,753, which is within the spread of this machine. Newton iterations were not counted.

Run time of bench duty against 450 CPU seconds
   The drive, comparator, settled-code and clock path decks now end with ``rusage``, so their logs carry ngspice's time points and Newton iterations. Bench duty at tt and ss_hot (``signoff sim signoff/pintrel.toml duty``, nominal wire loads, started 2026-12-21 23:29 and 23:36 UTC, schematic) took 576.2 and 629.5 CPU s, of which ngspice's analysis took 531.6 and 587.6 s. The eight drive runs took 417.9 and 458.8 s (60,014 and 58,740 Newton iterations over 14,680 and 14,784 time points), the settled-code runs 51.4 and 59.2 s (7,952 and 7,659 iterations), the comparator runs 56.4 and 59.6 s (7,722 and 8,094) and the clock path run 6.0 and 9.9 s (1,082 and 1,037). The ser16to4 pin-load deck prints no counts, and run by hand at tt it took 29.4 CPU s with 2,727 iterations over 679 time points. Reading the deck and the model cards takes about 0.06 s of a comparator run (1.75 CPU s in all, 1.69 s of it analysis), so fewer ngspice starts would save about 3 s a corner. The machine took about 7 ms a Newton iteration in these runs, and the sign-off run of 22:50 UTC took 556.3 s at each of the two on the same design.

   The comparator bisection ran five levels over 8 ps of sensed error either side of zero. Its levels at 4 and 2 ps either side only chose the direction of the later levels, because every threshold of the sign-off run lay within 2.2 ps. Levels more than 1.2 ps from zero are now taken as decided toward zero and are run only where the bracket ends on one, and a run that disagrees sends the search on from that level. For a comparator whose decision rises with the filter difference this gives the bracket of the plain search. Replayed on the 200 comparator decisions of the sign-off run of 22:50 UTC, it gave the same bracket for all 40 seeds of the five corners with 124 runs, three for 35 seeds and four for 5. Bench duty then wrote the same duty.json as the sign-off run, to the last digit, at tt and ss_hot (residual 0.4297 and 0.4906 ps, chop residual 0.1961 and 0.3591 ps, skew 2.516 and 4.621 ps, window error 2.429 and 3.033 ps, no dcc_fail, pin load 3.304 and 2.745 fF). Its 25 comparator runs at each corner took 7,722 and 8,094 Newton iterations. The 15 that it left out took 4,772 and 4,985 (the decks of the sign-off run, run by hand), which is 38% of the comparator's iterations and about 6% of the bench's. The bench without the change, run at tt right after the others (00:00 UTC), made 57 runs with 81,542 Newton iterations against 42 runs with 76,770, and gave the same duty.json. It took 763.9 CPU s against 576.2 s, because the machine then took 8.9 ms a Newton iteration against 7 ms. At ss_cold, ff_cold and ff_hot (runs started 23:43, 23:48 and 23:53 UTC) the bench made 25, 24 and 25 comparator runs and took 526.2, 519.2 and 575.8 CPU s against 557.9, 586.9 and 579.3 s in the sign-off run, and its duty.json was the same as in the sign-off run at all five corners.

   A 3 ps step limit in the pin-load deck took 1,982 Newton iterations against 2,727 and 22.7 CPU s against 29.4 s at tt, but it moved the clock-pin capacitances by up to 2.2% at tt and 2.6% at ff_cold (ck90 3.769 against 3.868 fF), more than the 1% that the load may move. It was not kept (the sign-off run's pin decks, run by hand on 2026-12-21 at 23:28 UTC). A shorter pin-load deck cannot give the same load either. The largest edge of ck0 is the last of the turn that the deck measures (1,231 ps at tt, 3.256 fF), and the same edge a turn earlier is 5% larger.

   The bench therefore still misses 450 CPU s a corner. The drive runs alone took 363 to 459 s of analysis a corner in the five runs, and each of their 2 ps steps takes about 4 Newton iterations. Their length follows the sensor's settling after a change of ds_sel or ds_chop and the window with its check, as the entries above describe. In the schedule of every corner each change comes within 25 ps of the earliest time that the check allows where the phase stays, and within 63 ps where it moves by 40 ps. The change that also moves the codes comes about 184 ps after that time, because the window's clock edge and the one before it must come from pulses that enter the clock path 100 ps after the new codes.


Lane bring-up
-------------

Post copy of the stand-in 16:4 stage
   The first behavioural lane ignored post_neg in its stand-in 16:4 stage, so the fitted post tap added to the main tap and the eye closed (14 errors in 256 bits). The stand-in was corrected before any swap. The transistor ser16to4 applies the polarity in its copy logic.

Bias settling in the unit pulse
   With the transistor driver in place, the unit pulse measured against a baseline taken before the pulse carried the slow settling of the bias, a drift of about 14 uA per unit over a nanosecond. The model's eye then read -5.5 mV against 43 mV on transistors. The bench now runs a second, quiet serialiser and driver beside the one that sends the pulse and takes the difference, which removes the drift. The model and the transistor eye then agreed within 5%.

Clock buffer delay
   With clk_buf in the lane every window moved about 85 ps later, while the stand-in 16:4 stage still placed its data against the bench clocks, so data and windows were misaligned. The unit pulse bench now takes its clocks through clk_buf as the lane does, and the lane's timing is stated against the bench clock edges with the clock delay allowed for.

Run time of the input buffers
   The extracted kit buffer cells added about 2,000 nodes and needed gmin stepping for the operating point, and a 3 ns piece of the lane took 185 s. With the kit's schematic views of the same cells it took 89 s, and with the KLU solver alone 116 s. The lane bench uses both. The block benches keep the extracted views.

Unit pulse at held outputs
   The unit pulse deck held txp and txn at vdd - 0.1 V through ideal sources. With the reset taps the lane's outputs sit at 0.48 and 0.55 V at tt and at 0.45 and 0.51 V at ss_hot, so the pulse missed the driver's compression and the pads. Both copies of the deck also hung on one set of clk_buf, twice the lane's clock load. The deck now drives the pads and a floating 100 ohm, with the post tap on at its reset share of 10 units, and each copy has its own clock buffers. The drive current is worked back from the pad voltage through the loads, the pads, the termination and the driver's own capacitance, which an ac analysis of the same deck gives at 12.5 GHz (38.3 fF a side at tt). The same run times each serialiser lane from a lone bit.

Lane start-up one frame late
   rst spanned one rising edge of ck0, and only the divider's first stage is reset, so frame 0 began a frame after the bench's reckoning. Every bit left 160 ps late, and the lock search found the first compared bit 2 ps inside the edge of its window. rst now spans two rising edges, and the first bit lies 0.6 ps from the centre of the window at tt.

Start-up level of the lane
   At the operating point of the lane deck the bench clocks held ck0 and ck270 high, so lane 0 of every serialiser was open. Its data come from retimers clocked by ck180, which was low, so their held nodes floated where leakage put them, at 0.15 V with the lvt retimers and 0.47 to 0.58 V with the slvt ones. The lane therefore began as if it had sent one level for ever, -180 mV at the far pad with the lvt retimers and +180 mV with the slvt ones at tt. The channel's skin branches carry the end of that level into the compared bits as a drift of 9.4 mV at the first bit and 1.2 mV at the last, which widens every level. The change to slvt retimers flipped its sign and moved the eye at tt from 48.05 to 44.62 mV and from 0.846 to 0.810 UI, while the two far-pad waveforms differed by at most 0.54 mV once the drift was taken out. The lane deck now holds ck270 low up to its first low point at 80 ps, so no window is open at the operating point and the far pad starts at 0 mV. The saved tt decks of both retimer versions, run again with that change, gave 46.51 and 46.53 mV and 0.838 UI against 46.40 mV from the model, and a lane run at ss_hot gave 38.06 mV and 0.754 UI against 36.61 mV and 0.737 UI before.

Operating point from the pseudo-transient fallback
   With behavioural clock sources, gmin and source stepping both failed in one lane run at tt, and ngspice started the transient from its pseudo-transient fallback while reporting success. That start drew 17.2 mA against 12.4 mA, carried the excess for about 5 ns and took 5 mV off the lower eye. Writing the same clock expression in another form let gmin stepping converge, so the lane's operating point is fragile. The lane and unit pulse benches now fail a run whose operating point came from the fallback.

Run time of the lane
   The lane cost 1.68 CPU seconds a simulated bit at tt. Device evaluation takes 90% of ngspice's time, so the cost follows the Newton iterations, and ser16to4 holds 906 of the lane's 1,389 devices. The 1 ps step limit set most time steps, and the PWL corners of the clock sources cut the step every 20 ps. The lane now runs with a 2 ps limit, clock sources without breakpoints and only the four written vectors kept, which takes 35,173 Newton iterations against 65,621 and half the CPU time in a run of both decks side by side. Eye height, width, level ratio and energy at tt move by 0.1% or less. A 4 ps limit doubled the iterations a step. The channel's 1,434 of 5,205 equations take about 5% of the device time and were left as they are.

Run time of the lane against 1.0 CPU second a bit
   The plan asks for 1.0 CPU second a simulated bit. Three attempts are recorded. The first is the change above, which gave 1.68 s a bit at ss_cold and 1.82 to 1.96 at the other corners of the first sign-off run. The second loosened the solver on the first 6 ns of the tt deck: reltol 2e-3 took 3% less CPU time and vntol 10 uV with abstol 0.1 nA 2% less, with the far-end waveform within 1 uV of the default, and gear integration took 3% more and moved the waveform by 2.3 mV. The third raised the step limit to 3 ps, which took 9% less but moved the far-end waveform by up to 3.0 mV (0.86 mV rms), more than the 0.1% the lane's figures may move, so it was dropped. The run counts explain it: the 2 ps limit sets every step (3,069 steps in 6 ns, none rejected), each step takes 4.1 Newton iterations, and each iteration 23 ms, nearly all of it in the evaluation of the lane's 1,389 BSIM-CMG devices. 1.0 s a bit needs 50 ms a step, about half the evaluations, which only fewer devices would give, and no block, load or wire may be removed. The figure stays on the pending list at the sign-off run's value.

Operating point of the lane with mismatch at ss_cold
   ``make level-ratio-seeds`` on the present design (runs finished 2026-12-22 01:47 UTC, schematic) gave figures for 14 of its 16 runs. With the mismatch of seeds 3 and 5 at ss_cold the lane deck found no operating point: source stepping stopped at about 62% of the supply and the transient's start failed on node iref, the reference input of the bias. The same decks run once more with dynamic gmin, true gmin and source stepping in turn (``signoff sim signoff/pintrel.toml lane_seed --corner ss_cold -D lane_seed=3`` and ``=5``, 01:54 to 02:18 UTC) failed the same way, so that fallback was not kept. The earlier fixed bias converged at all 50 operating-point decks of the start described above, and the swing loop added since then (an amplifier around a replica, with 10 pF on vbs) is the likely cause, since the failure sits at its reference node. Holding the swing loop's nodes with .ic, as the lane holds ser16to4's stored nodes, is the next step and has not been tried. The two runs stand as failures in the datasheet's table and on the pending list.

   The deck of seed 3 was run once more (``signoff sim signoff/pintrel.toml lane_seed --corner ss_cold -D lane_seed=3``, 07:47 to 07:57 UTC, schematic, 69.8 CPU s). Source stepping stopped with the supplies at 0.4356 V, 65.5% of 0.665 V, after singular-matrix warnings on a retimer node of ser16to4 and on the duty sensor's selector nodes (mux_n and the pull-up of select_n3). The pseudo-transient start then diverged on iref, which the bench current source drives alone. The bias alone with the same mismatch has its point at iref 0.5225 V, vbn 0.3887 V, vbs 0.4151 V, swing_ref 0.5041 V, replica_sense 0.5008 V and amp_out 0.3713 V. A second attempt that holds these nodes and the sensor's selector has not been built or run yet.

CI run time against 150 CPU minutes
   The plan gives .ci/run 150 CPU minutes so that the logic's flow fits within 180. Three clean-clone CI runs are recorded. The first (da58522) took 164.5 CPU minutes, and the second (66486cc), after the lane started comparing at bit 16 and the duty comparator runs stopped once decided, took 150.2. The third (3096a3e, 2026-12-22 00:35 to 00:59 UTC) added a unit pulse deck that stops after its record with the lane timing on a one-front-end deck, duty comparator searches that skip the far bisection levels where they cannot end the bracket, and shorter ser4to1, clk_buf and ser16to4 decks. By Newton iterations and time points these leave out about 9 CPU minutes, yet the run took 156.3, because the same decks took up to 20% more CPU time than in the second run (ser16to4 158 to 171 s a corner against 136 to 138 s, clk_buf 104 to 117 s against 89 to 99 s). The rest is the evaluation of the BSIM-CMG devices at about 4 Newton iterations a 2 ps step, so a total that holds under 150 with the machine's spread needs fewer devices in the lane or the duty decks. The figure stays on the pending list (ci_cpu).

Runs longer than their measurements
   The sign-off run of 2026-12-21 10:47 UTC took 196.5 CPU minutes against 180. The transistor lane sent 20 words and went on for two frames after the last word reached the far pad, about 43 UI past the last sample that the lock and the eye can read. The unit pulse deck, which benches model and lane and the fault bias_tail_copy_fins run at every corner, kept 6 frames of the pulse and timed each lane from a further lone bit, 2.16 ns in all. The lane now stops half a step after the last compared bit's sample, allowing 4 UI for the lock search and 1.5 UI for the eye's phase scan, and it sends 18 words, because a bit reaches the far pad at most 2 UI ahead of its first cursor. At tt it simulated 380 bits instead of 423 (698 against 834 CPU seconds). The far-pad waveform was identical up to 12.3 ns, where the dropped words' source corners begin, and within 0.13 mV after it, and every figure of the transistor lane came out as in the sign-off run. The unit pulse record is now 3 frames long and is sample for sample the start of the former one. Lane 0 is timed from the unit pulse itself, so the deck stops at 1.48 ns. The model's eye and margin moved by 0.04% or less at tt and ss_hot, with the same taps and counts from the tap search. Its eye width at tt moved by 0.16% (0.854 to 0.853 UI), because the drive current has a slow tail, still about 1e-4 of its peak where the former record ended, that is now cut sooner. The lane offsets moved by up to 0.01 ps. A lone bit 5 UI ahead of another still leaves 3e-4 to 5e-4 of its peak there, and that tail had moved each former reading by 0.004 ps at tt and 0.009 ps at ss_hot. A unit pulse in frame 1 would save another 0.16 ns, but it then falls in the first clock cycle after the operating point, and the margin at ss_hot moved by 0.075% against 0.037% in frame 2, so it was not kept.

Operating point of the unit pulse deck
   gmin stepping failed on the unit pulse deck at every corner after 10 to 29 CPU seconds, and source stepping then converged. Source stepping alone reaches the same node voltages, within 10 nV, in 1 to 3 s, so the deck skips gmin stepping.

Operating point of the unit pulse deck with the fault in the bias
   In the sign-off run of 2026-12-21 20:28 UTC the planted fault bias_tail_copy_fins was caught at tt, ss_hot, ss_cold and ff_cold (tap_fail 1, eyes of 22.98 to 24.84 mV on the model), but at ff_hot the unit pulse deck stopped with "source stepping failed" and "Transient op failed, timestep too small" on a clk_buf DAC control line and a serialiser steering node, so the training row gave no value there and the fault counted as not caught. The same deck with gmin stepping ahead of source stepping converged by dynamic gmin stepping. The deck now runs once more with gmin stepping where source stepping alone fails and prints a line saying so. The faulted copy at ff_hot then gave tap_fail 1 and a 24.29 mV eye (``signoff sim signoff/pintrel.toml model --corner ff_hot`` on a copy with the patch applied, 21:00 UTC, schematic, 114 CPU s). Decks that converge by source stepping run once, as before.

Operating point at ss_cold
   In the first sign-off run of the trained lane the lane deck found no operating point at ss_cold: dynamic and true gmin stepping, source stepping and the pseudo-transient all failed on nets that float while the clocks stand still (steer nodes of the serialisers, dynamic nodes of ser16to4, a latch of clk_buf). The same deck with ck270 running from the start, so that lane 0 is open, failed the same way, so the closed windows were not the cause. At ff_hot the unit pulse deck's source stepping failed and the run stopped on its pseudo-transient start. With the shunts at 1e8 instead of 1e9 ohm, dynamic gmin stepping converged on the lane deck at all five corners in 17 to 24 CPU seconds, and source stepping on the unit pulse deck at ff_hot. The shunts carry 17.6 uA in all at tt against the lane's 7.8 mA, and the unit pulse peak at tt moved from 232.1 to 231.1 uA with the reset taps unchanged. A start from zero (uic) with the front end preset to its own operating point was tried first and dropped: ngspice ignores initial conditions on the devices' inner nodes, which then start at 0 V, and the unit gates settle through their 1-fin pass devices for nanoseconds, so the unit pulse at tt came out at 278 against 232 uA.

Stretch eye at ss_hot
   The stretch row asks for 45 mV at every corner, and the sign-off run of 2026-12-21 06:15 UTC gave 37.77 mV at ss_hot. Three attempts are recorded, each with the taps of the tap search and the coupled-line channel. The first is the driver described under driver and bias, with 229 uA units at ss_hot. Bench model gave 43.19 mV at ss_hot and 48.01 mV at tt, and bench lane gave 41.81 mV at ss_hot and 46.4 mV at tt with taps (0, 22, -10) and no error in 256 bits at either. The second kept the replica bias with 49-fin tails, 243 uA at ss_hot. Bench model gave 44.62 mV at ss_hot, but the driver missed its code-error row (6.56%) and put 5.01% on the off side. The third took 14-fin slices and 110-fin tails, 241 uA at ss_hot with a full-code error of 4.40% and 4.37% on the off side. Bench model gave 45.57 mV at ss_hot, but the return loss fell to 7.97 dB at ss_hot and 7.95 dB at ss_cold. Over the three the model's eye at ss_hot follows the unit current less its full-code error at 0.197 mV/uA, and the lane read 3.2% under the model. A 45 mV eye on transistors therefore needs about 236 uA at full code, which a 13-fin slice reaches only past the wrong-side row and a wider slice only past the return-loss row. The first driver is kept.

Operating point with the duty sensor
   With the duty sensor in the lane, the lane deck found no operating point at ss_hot: dynamic and true gmin stepping, source stepping and the transient start all failed, with singular-matrix warnings on the sensor's inner nodes among others. The sensor's output latch is bistable while the strobe is low, so the solver had no side to start from. A .nodeset of the latch (high at 0 V, high_b at vdd) lets source stepping converge at ss_hot, ss_cold and ff_cold and dynamic gmin stepping at tt and ff_hot, checked on operating-point decks of the lane at each corner. The lane decks with the mismatch of seeds 1 to 3 still failed at ss_hot and ss_cold, and seed 2 at ss_hot also with the .nodeset, so the level ratio over mismatch seeds has no table yet. With the comparator resized and the set path of clk_buf widened, the nominal deck failed again at ss_hot with the .nodeset, and operating-point decks showed that small changes of either block made it fail or pass. A pivot threshold (pivrel) of 1e-3 instead of 1e-2 converged on the operating-point decks of all five corners and of ss_hot with the wire loads doubled, and the lane bench now uses it. Seed 2 at ss_hot still fails with it.

Stored state at the operating point
   The operating-point failures of the entry above came from the lane's stored state. While the clocks stand still, 41 dynamic nodes of ser16to4 float (the first two stages of each TSPC flop on a high clock and the last stage on a low one). Leakage and the shunts left them between 0.08 and 0.6 V, where the gates they drive conduct, and its closed latches and the sensor's latch could take either state. Holding these nodes with .ic let source stepping converge on 47 of 50 operating-point decks (the five corners, each nominal, with the wire loads doubled and with mismatch seeds 1 to 8). In the other three, stepping the supplies by hand showed two more stored states that the stepping could not follow. Near a fifth of the supply, an open latch of ser16to4 still fights its 1-fin pass gate with its keeper, and its node moved by 80 mV within 0.7 mV of supply at tt with seed 3. At ff_cold with seed 6, the latch of the clk_buf of ck0 sat at two thirds of a sixth of the supply, and its four driver stages switched within 0.6 mV. The lane deck now holds every node that stores state at time zero until the transient starts: the dynamic nodes of ser16to4 discharged, its closed latches at 0 and its open latches at their input, the latch of each clk_buf at its phase, and the sensor's latch with ds_out low. These are the logic states that the operating point had at tt before. The operating point is found by source stepping alone, because gmin stepping still failed at ss_hot with seed 2 after 50 CPU seconds. All 50 decks then converged, each run to 300 ps in 17 to 37 CPU seconds, where the operating point alone had taken 36 CPU seconds at tt. A pivot threshold of 1e-3 is ngspice's default, so the deck sets none. The lane bench at tt gave the figures of the sign-off run of 2026-12-21 10:47 UTC (no error in 256 bits, 46.39 mV, 0.822 UI, level ratio 0.987, 0.448 pJ/bit). No circuit was changed. The dynamic nodes and latches are ser16to4's by design, and a sensor latch reset by a low strobe would no longer hold ds_out until the next rising strobe edge.

Lead-in of the lane
   Of the 380 UI that the lane simulated at tt, about 124 came ahead of the first compared bit at the far pad: 32 UI up to frame 5, which rst and ser16to4's start fix, 24 bits that were not compared, 63.5 UI from a bit's window to its first cursor at the far pad, and the lock search's 4 UI. Ahead of the first word, ser16to4's start sends the upper level for about 8 bits and then the lower level for about 20. Fitted against the sent levels in blocks of 16 bits at the eye's phase, the far-pad waveform of bench lane at tt (run of 2026-12-21 18:52 UTC, schematic) shows that level's channel tail as an offset of -3.1 mV over bits 1 to 16 and +0.1 mV over bits 17 to 32, and the offsets of later blocks stay within 2.4 mV of zero. Read again with the compared bits starting at bit 16 or 20, the same waveform gives the eye of the run (46.39 mV, 0.822 UI, no error in 256 bits), while a start at bit 12 or earlier gives 46.12 mV and 0.831 UI, because the lowered upper level of those bits then sets the upper eye. At ss_hot (run of 19:05 UTC) a start at bit 16 or 20 gives the run's 41.97 mV and 0.828 UI, and a start at bit 12 lowers the upper eye from 43.31 to 42.60 mV. The level ratio moves by 0.001 at both corners. The first compared bit is now bit 16, and the run ends at 372 UI instead of 380 at both corners. Bench lane then gave the same figures as before at tt (no error in 256 bits, 46.39 mV, 0.822 UI, 0.448 pJ/bit) and at ss_hot (no error, 41.97 mV, 0.828 UI, 0.379 pJ/bit), with level ratios of 0.986 and 0.989 against 0.987 and 0.990 (runs of 2026-12-21 19:38 and 19:51 UTC against 18:52 and 19:05 UTC, schematic). The transient took 620.8 and 573.8 CPU s against 609.1 and 572.1 s, while the unchanged unit pulse deck in the same runs took 75.0 and 57.4 CPU s against 66.1 and 68.4 s, so the spread of this machine hides the 2% that the 8 fewer bits save.

   The swing of the lane is still settling through the compared bits, and no lead-in that the CPU budget allows waits for it. The fitted swing over bits 1 to 16 is 56.49 mV at tt, and over the same bits one PRBS7 period (127 bits) later 60.05 mV. The difference falls to 1.47 mV for bits 113 to 128, and at ss_hot it falls from 2.30 to 0.73 mV. At the eye's phase the narrowest upper and lower openings at tt come at bits 27 and 55, in the first period, where the swing is smallest. Whether the bias, the tap currents or another slow node causes it has not been looked into.

Run time of the unit pulse deck
   Benches model and lane and the fault bias_tail_copy_fins ran the unit pulse deck at every corner, 72 to 87 CPU s each in the sign-off run of 2026-12-21 22:50 UTC. The deck ran two front ends for 1.48 ns at a 1 ps step limit, and everything after 0.8 ns served only to time lanes 1 to 3 from their lone bits. Its stored deck at tt, run again by hand at 23:26 UTC (schematic), took 84.3 CPU s, with 1,537 time points and 5,735 Newton iterations in the transient and 226 in the operating point of the ac analysis. Two cuts of the step were tried on the same deck first.

   With a 2 ps step limit over the whole deck the run took 47.2 CPU s (797 time points, 3,145 iterations). The lane offsets moved by 0.008 ps or less, but both edges of the unit pulse came about 1 ps later, so single samples of the record moved by up to 19% of its peak, 1.37% rms, and the peak by -0.54%. The same limit with trtol=1 took 813 time points and left the same error (peak -0.47%, 1.31% rms), because the step limit and not the truncation error sets the steps. Neither was kept. The step limit belongs to the transient analysis, and ngspice has no command that changes it within a run.

   The deck is now split in two. The unit pulse deck keeps both front ends and the 1 ps limit and stops at 0.804 ns, 4 ps after its record. A lane timing deck of one front end sends a lone bit in lane 0 in frame 2 and in each further lane a frame later, runs at a 2 ps limit to 1.16 ns, and also carries the ac analysis for c_driver. Without a quiet copy the lone front end carries the standing current of the negative post tap (about -2.7 mA at tt against a 10 mA bit), so each half level is taken from the median of its window, where the bit covers less than half of the samples. On the stored tt run, lane offsets read from the sending copy alone differed by 0.0011 ps or less from those read on the difference. At tt the new unit pulse matched the old one within 6.4e-7 of its peak, c_driver was unchanged (33.8461 fF) and the lane offsets were -0.0007, -0.0005 and -0.0002 ps against -0.0003, 0.0027 and 0.0027 ps (runs by hand at 23:31 UTC, schematic). The two decks took 825 time points and 3,169 iterations with both front ends, and 637 time points and 2,758 iterations with one, 66.2 CPU s against 84.3 s run back to back. At ss_hot the stored deck of the sign-off run took 1,537 time points and 5,383 iterations in all, and the two new decks 825 time points and 2,827 iterations, and 637 time points and 2,645 iterations with one front end, 66.5 CPU s against 73.0 s back to back on a busier machine (2026-12-22 00:09 to 00:12 UTC).

   Bench model then gave the same taps, trials and best count, eyes, widths and margins within 0.01 mV at tt and ss_hot (23.69 and 17.63 mV against 23.68 and 17.63 mV, pattern 28.29 and 21.40 mV against 28.30 and 21.40 mV, runs of 23:34 and 23:36 UTC, schematic). Its unit pulse step took 59.4 CPU s at tt and 67.3 s at ss_hot against 77.1 and 62.5 s in the sign-off run, while the unchanged tap search took 18.3 and 18.5 s against 15.2 and 12.8 s, so this machine was about 20 to 40% slower than in the sign-off run.

   At the other corners bench model ran through with the same taps and trials (runs of 2026-12-22 00:02 to 00:08 UTC, schematic). The largest lane offset read 0.018 ps at ss_cold and 0.009 ps at ff_cold against 0.003 and 0.002 ps, which moved the model's eye from 38.66 to 38.61 mV and the pattern margin from 23.57 to 23.54 mV at ss_cold, and the best count there from 99 to 98. The margins read 19.56, 24.01 and 24.78 mV at ss_cold, ff_cold and ff_hot against 19.55, 24.03 and 24.79 mV. With the planted fault bias_tail_copy_fins, bench model at ff_hot gave tap_fail 1 and an eye of 24.28 mV against the 24.29 mV recorded above, and both decks found their operating points by source stepping (a copy with the patch applied, 2026-12-22 00:16 UTC, schematic, 78.5 CPU s against 114 s).

   The lane deck that bench lane built from the new unit pulse at tt was the sign-off run's deck line for line (run of 23:38 UTC, stopped after the deck was written), because the taps and the model's sampling phase came out the same, so the transistor lane's figures cannot move through the unit pulse.

Breakpoints of the lane's data sources
   The lane's 16 data sources were PWL sources, whose ramps put 36 breakpoints into the lane run, and ngspice restarts at a tenth of the step after each one. At tt the lane took 7,565 time points for 14.88 ns, 123 more than the 2 ps limit alone sets (sign-off run of 2026-12-21 22:50 UTC). The data sources are now behavioural sources with tanh edges of the same 10 to 90% time centred on the same times, as the bench clocks already were. Bench lane at tt then took 7,457 time points, and its transient 560.3 CPU s against 574.0 s, with no error in 256 bits, an eye of 38.82 mV (upper 42.55 mV) against 38.85 and 42.59 mV, and the same width (0.742 UI), level ratio (0.980) and energy (0.424 pJ/bit). The agreement with the model read 13.4% against 13.3% (run of 23:40 UTC, schematic). At ss_hot it took 7,471 time points against 7,579, with no error in 256 bits, an eye of 33.60 mV (upper 35.66 mV) against 33.62 and 35.69 mV, the same width (0.759 UI), level ratio (0.987) and energy (0.353 pJ/bit), and an agreement of 7.4% against 7.3% (run of 23:51 UTC, schematic). At ss_cold it took 7,467 time points against 7,575, with no error in 256 bits, an eye of 35.46 mV (upper 37.95 mV) against 35.50 and 37.98 mV and the same width (0.756 UI), level ratio (0.985), energy (0.350 pJ/bit) and agreement (8.9%) (run of 2026-12-22 00:17 UTC, schematic). Bench lane was not run at ff_cold and ff_hot. The bench took 648.7 CPU s at tt and 681.0 s at ss_hot against 681.8 and 646.4 s, its transient 560.3 and 622.3 s against 574.0 and 551.0 s, and its unit pulse step 63.5 and 40.6 s against 83.6 and 72.3 s. The CPU time of the same work spread by more than these differences while other runs shared the machine, so the time points and iterations above are the measure of the cut.

Logic
-----

Trial taps one cycle behind the request
   fe_req rose in the same cycle as the tap write, so the far end counted the previous trial's taps, and searches ended after 11 to 20 trials at 40.5 mV (from the reset taps) and 5.6 mV (from main only). fe_req now rises the cycle after the write.

Step-by-step search stalled
   Steps of one code stalled where the counts saturate. From pre and post swapped the search ended at (-4, 27, 1) with a count of 566, above fe_limit, and set tap_fail. Each pass now scans a tap over its whole range, an equal count goes to the setting with more units, and fe_offset is 21 mV.

Failed search with no figure
   With the bias's tail copy at 16 fins a device, every unit ran near half its current and the search on the model ended in tap_fail, at tt and ss_hot. The training run then exited with an error and bench ``model`` printed no figure, so the slip was no catch, although the logic of a real lane would keep running on the reset taps. A search that ends in tap_fail is now a result holding the reset taps, which bench ``model`` checks against the RTL's own reset taps before it judges the model there. The slip now gives tap_fail 1 (row training) with margins of 12.15 mV at tt and 12.64 mV at ss_hot.

Precoded zero word after reset
   A registered PRBS word ahead of the precoder sent a precoded all-zero word first after reset. The PRBS output now goes straight into the precoder's register.

Timing-driven placement abort
   The first run of the stock OpenROAD flow on tx_logic (2026-12-22 01:06 UTC, CORE_UTILIZATION 40) aborted in global placement (stage 3_3_place_gp, 17.5 CPU s) on an out-of-range index in OpenSTA's RequiredCmp::requiredsSave, reached from the resizer's slack estimate in timing-driven mode. A rerun aborted in the same place (01:08 UTC). This is an open OpenSTA issue. The flow now sets GPL_TIMING_DRIVEN = 0 and leaves timing to the repairs after placement and after the clock tree.

Clock tree builder crash on the word clock
   With clk_word created on the inverter behind the divider register, the clock tree stage crashed (signal 11 in Sta::checkFanoutPreamble, run of 01:09 UTC). The flow's repair_clock_inverters had cloned that inverter next to its loads and removed it, and with it the pin that carried the generated clock. A clock on the divider register's own output crashed the tree builder as well (hand-run session of 01:15 UTC). The flow now puts a buffer behind the inverter before the clock tree (PRE_CTS_TCL) and moves clk_word onto the buffer's output.

Word clock without a tree
   The tree builder then skipped the word clock's net (CTS-0105) because it already drove buffers that the resizer had added, the new root buffer and the port buffer of clk_word, so one BUFx4f drove every register of the clk_word domain with 512 ps of delay at the fast corner (clock tree stage of the run of 01:11 UTC). Both buffers are now marked as netlist cells before the tree is built, and the tree of clk_word has three levels.

Asynchronous inputs timed from the word clock
   rst and ds_out had their input delay on clk_word, so their bounded paths started at the word clock's latency, and the path from rst to word_reset_stages[0] missed its 640 ps bound by 277.8 ps at the fast corner after the clock tree (run of 01:11 UTC). They are now referred to a virtual clock with no latency.

Word crossing into the 2:1 stage
   After the clock tree the word clock reached its registers about 555 ps after clk_div (divider, its buffers and the tree of clk_word, slow corner), and the words from the precoder into ser2to1 missed setup by 122.5 ps at the slow corner (run of 01:17 UTC), and by 385.2 ps at the fast corner while the word clock had no tree (run of 01:11 UTC). ser2to1 took each word one clk_div period after launch, which relied on the two clocks being aligned. It now takes the word on the next edge, where the word clock is low, which gives two periods of setup less the word clock's delay and that delay as hold margin. The SDC declares the crossing as a multicycle path of 2 for setup and 1 for hold. Bench ``logic`` passed with 0 failures in 23 cases afterwards (01:19 UTC).

Tap proposal longer than a word period
   The proposal of the tap search, from the best taps through the sums of place() and its legality checks into trial, took about 1.9 ns at the slow corner. The flow's repairs after the clock tree left a worst setup slack of -725.8 ps (run of 01:11 UTC) and -615.7 ps (run of 01:17 UTC), in 15 trial and 2 state registers. The sums are now registered in a new state PLACE ahead of PROPOSE, and the pick and the checks follow in the next cycle, so each proposal takes two word cycles. Bench ``logic`` passed with 0 failures in 23 cases (01:20 UTC), and after the clock tree the slow corner had no negative setup slack (run of 01:21 UTC).

Detailed routing over the CPU budget
   The flow of 01:21 UTC on one thread routed with no violation and met every slack, but took 2,247 CPU s (37.5 minutes), against the 15 CPU minutes that the plan gives the flow with its fault. Detailed routing took 1,798 s of it: 151 s of pin access, then 607 s for the first pass (692 violations), 719 s for the second (50), 243 s for the third (27) and 52 s for the fourth (0), although global routing used only 10% of the resources. Global routing with its repairs took 204 s and the clock tree stage 48 s. On two threads bench ``flow`` took 2,216.6 CPU s and 21.2 minutes (run of 01:50 to 02:12 UTC) with the same routed layout, and its fault 2,285.4 CPU s. The cost is not cut yet, and it is held as a row of the pending list.

Core utilisation against routing time
   In the CI run of 93a4cf1 (2026-12-22 02:40 to 03:24 UTC) bench flow and its fault took 38.3 and 38.1 CPU minutes on four threads, and make test took 43.4 minutes of wall time against 30, because the fault reruns the whole flow after the spec group. Two flows run by hand side by side on four threads each (``flow/run.sh`` with CORE_UTILIZATION and PLACE_DENSITY given on the command line, 2026-12-22 03:29 to 03:47 UTC) compared the core's size. At 55% and a density of 0.70 the core shrank to 807 um2, detailed routing took 2,035 CPU s and the whole flow 2,618 CPU s and 17.8 minutes, with every figure met (slow setup 45.8 ps, slow hold 12.4 ps, fast hold 12.6 ps). At 30% and 0.50 the core grew to 1,478 um2, detailed routing took 1,374 CPU s and the whole flow 1,904 CPU s and 12.5 minutes, also with every figure met (slow setup 56.0 ps, slow hold 15.2 ps, fast setup 172.7 ps, fast hold 17.4 ps, 0 violations, derate 5.00%). The sparser core saves about a fifth of the flow's CPU time for a third more area, and the flow now runs at 30% and 0.50.

Placement padding against routing time
   A third attempt on the flow's processor time padded every cell by one and by two sites on each side in global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT on the command line of ``flow/run.sh``, 30% and 0.50, four threads each, two runs side by side, 2026-12-22 05:14 to 05:28 UTC). Pin access fell from 160 to about 40 CPU s in global routing and from 134 to about 45 CPU s in detailed routing, but the router's first pass rose from 401 to 470 and 455 CPU s, and the whole flows took 1,926 and 1,827 CPU s against 1,904 without padding, within the spread of this machine. Both met every figure (0 violations, slow setup 57.4 and 52.4 ps, slow hold 19.9 and 15.5 ps). Padding was not kept. The router's first pass over about 4,100 nets, most of them on M2 and M3 at ASAP7's pitch, sets the flow's time, so the plan's 15 CPU minutes for the flow and its fault stay missed (pending row flow_cpu).

The flow on the critical path of CI
   signoff runs the bench of each row in the order of the specification's rows, where the flow's rows come last, so in the CI run of 93a4cf1 bench flow started about 16 minutes into the run and ended the spec group 14 minutes later. Listing the bench first in the configuration cannot move it. ``make test`` now starts the flow at once beside the sign-off run, and bench ``flow`` reads that layout: it keeps a digest of the logic and the flow's files beside the run, makes the layout again when they differ (as in the copy that a fault patches), and waits on a lock for a run in progress. On all eight cores (bench ``flow`` under ``signoff sim``, 2026-12-22 05:44 to 05:55 UTC, alone on the machine) the flow took 2,429 CPU s and 10.7 minutes, its detailed routing 1,890 CPU s and 7.2 minutes, against 1,408 CPU s and 7.5 minutes on four threads beside another flow, so the flow keeps four threads. The first try of that run took one thread, because ``nproc`` follows the OMP_NUM_THREADS of 1 that signoff sets for its benches, and was stopped.

   The CI run of 20c6264 (clean clone, 2026-12-22 06:03 to 06:45 UTC) made the layout ahead of the sign-off run on four threads, and bench ``flow`` read it. make test took 41.2 minutes against 43.4 before, and 244.5 CPU minutes against 215.4. Beside eight benches and their ngspice runs the flow took 2,489 CPU s and 26 minutes, against 1,904 CPU s and 12.5 minutes beside one other flow, and it still ended the spec group, after 25.7 minutes. The faults took 15.2 minutes, most of them the fault's own flow of 2,275 CPU s on four threads. The sign-off run and the unit tests now run at a lower priority than the flow (nice 10), so that the flow takes its four cores from the start, and a flow that runs alone, as in a fault, runs on every core. In the CI run of 6d6373a (clean clone, 2026-12-22 06:48 to 07:24 UTC) the layout was made in 16 minutes and 2,262 CPU s, the spec group took 23.9 minutes and the faults 11.2, with the fault's flow at 2,201 CPU s on every core, and make test took 35.5 minutes and 229.0 CPU minutes. The spec group is now bound by its own processor time and the faults by one flow, so the 30 minutes stay missed (pending row ci_wall).

Measurement
-----------

Eye phase axis
   The eye scan cannot wrap its phase axis with the same labels, because a sample past the end of the UI belongs to the next bit. The scan is continued past each end with the labels moved by one bit.

Symmetric test eye
   A test eye symmetric about its best phase let a width taken from one side only pass. The test eyes have early and late edges of different duration.

A decode that could not fail
   Each threshold sat midway between the extremes of the very samples that it decoded, so any open eye decoded without error. The thresholds now sit midway between the mean levels, as a receiver holds them, and the number of bits compared is counted from the comparison. The tests plant stray bits that cross the mean thresholds inside an open eye, in each eye and from each side.

Eye height on a coarse phase grid
   Each eye peaks in a cusp over the sampling phase. On a 0.5 ps grid the lane's upper eye at tt read 49.31 mV against 49.72 mV, and a waveform 0.35 ps later read 0.7% higher, which looked like an error of the 2 ps step. The scan now runs on a 0.01 ps grid, where the height settles within 0.02 mV.

Wire-load table without whole benches
   ``make wire-loads`` ran every bench at tt, ss_hot and ss_cold in one ``signoff sim`` call. In its run with every wire load doubled (finished 2026-12-21 15:01 UTC, schematic), ser16to4 and the lane failed at ss_hot alone, and signoff wrote none of their rows, so the datasheet table marked them failed at all three corners although both had passed at tt and ss_cold by their logs. Each bench and corner is now a call of its own, and the generator reads every figure from the bench's log, checked against the run's values.csv, and marks a failed or missing run with the reason from its log.

Pattern name in the PRBS31 run
   The first run of bench ``lane_prbs31`` at tt (nominal wire loads, schematic, started 2026-12-22 01:05 UTC) stopped after the model with 81.7 CPU seconds spent, before the transient. The name of the new pattern option was also that of the model's PRBS7 statistical eye in the bench, which replaced it. The option has a name of its own, and the run of 01:07 UTC went through.

Model
-----

Window of the exhaustive search
   The first vectorised search scanned only the central UI around the point where the unit pulse's two cursors balance, while the eye of a setting led by its pre tap lies one UI earlier. On a tailed test pulse within 5 units it returned 17.0 mV where judging each setting with the model's eye gave 19.5 mV. The search now scans the same two UIs as the eye in 2 ps steps and judges its 16 leading settings again on the eye's own grid.

Settings with inverted levels
   The eye refused a setting whose mean levels were out of order, so a tap trial with main at 0 stopped the model instead of returning a count. Such a setting now gives negative heights and crossed thresholds, which decode every bit as 1, so its count is high.

Run time of the bit-by-bit run
   Moving each slot's pulse by its own jitter through interpolation cost 9.4 CPU seconds for 100,000 bits on the provisional tt unit pulse. The run now takes the move to second order in the jitter, with FFT convolutions for each lane, in 0.15 s. Its unit test holds it within 30 uV of the exact move on a smooth pulse whose jitter moves samples by up to 10 mV.

Statistical eye limited to the pattern
   The statistical eye took its intersymbol interference from the 508 bits of the precoded PRBS7, which never show the worst runs of the other cursors. With taps 0, 22, -10 and 1 mV rms noise it gave 38.20 mV on an ideal lane (250 uA a unit for one UI into the pads and the committed channel, no jitter, unit test of 2026-12-21 about 18:40 UTC) against 32.54 mV for random precoded data, and 32.50 mV against 27.88 mV with the schematic unit pulse and 0.4 ps rms jitter in bench ``model`` at tt (nominal wire loads, 2026-12-21 18:47 UTC). The margin now comes from random data, every cursor's two values convolved, and the pattern figure is printed beside it as margin_pattern_mv.

Run time of the random-data eye
   The first convolution, on a grid of 1/32 of the Gaussian sigma at all 321 phases of the scan, took 214.6 CPU seconds for one eye with the tt unit pulse of model/unit_pulse_tt.txt (Python on the model, 2026-12-21 about 18:30 UTC). The phases at the ends of the scan, where a main cursor counts as an other one, set one wide grid for every phase, and each tail ran over every grid point. Phases of similar reach now share their own grid, the grid step is 1/16 sigma, each tail keeps the grid points within 10 sigma of its crossing, and the scan runs in 1 ps steps and then in 0.25 ps steps around each eye's best, which takes 3.3 CPU seconds.

Coarse scan across the cusp
   A scan in 1 ps steps alone gave 26.73 mV at tt against 27.88 mV in 0.25 ps steps (same pulse, 2026-12-21 about 18:35 UTC). The random-data eye peaks in a cusp where the two main cursors balance and falls by about 2.5 mV a picosecond on either side, so the scan now takes the fine steps around each eye's best.

Bracket of a cut tail
   Once each tail kept only the grid points near its crossing, the bisection took its bracket from those points alone, which missed the crossing when they held only part of the class's probability. With cursors of 137.5, 93.75, -31.25 and 12.5 mV and 1 mV rms noise it gave 86.23 mV against 86.42 mV worked out by hand (unit test, 2026-12-21 about 18:40 UTC). The bracket now runs from the outermost kept point to each member's own quantile, where every member crosses at the class's rate or more.

UI of a 28 Gb/s unit pulse file
   Bench ``model_28g`` at tt (nominal wire loads, schematic, 2026-12-22 01:20 UTC) stopped in the tap search after its unit pulse, 58.1 CPU seconds in, because the model refused a pattern period of 1.81429e-08 s as no whole number of 0.24975 ps samples. The file held dt and the UI to nine digits, which left 508 UIs about 1e-4 of a sample off the grid. The file now gives the UI as 143 samples, and the tap search takes it as 143 times dt.

Tap search at 28 Gb/s and ss_hot
   At 28 Gb/s and ss_hot (bench ``model_28g``, nominal wire loads, schematic unit pulse, 2026-12-22 01:24 UTC) the search ended in tap_fail with a best count of 728 after 151 trials, and the logic restored the reset taps, at which the model gives a 34.81 mV eye and 16.51 mV at 1e-12. That eye is below 1.7 times the default FE_OFFSET of 21 mV, where the counts stop ranking settings. With FE_OFFSET written to 63 (15.75 mV) after reset, a hand run of the same search on that unit pulse (2026-12-22 01:33 UTC) ended without tap_fail, with a best count of 4, and kept 0, 22, -10. The register's reset value of 84 stays, because it suits the specified 25 Gb/s, and at 28 Gb/s the logic should be given 63 before the search.
