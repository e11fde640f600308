Pintrel transmitter lane
========================

Pintrel is one lane of a 25 Gb/s duobinary backplane transmitter for a switch ASIC, designed at transistor level in ASAP7 FinFETs at 0.7 V. The data are precoded with p[n] = p[n-1] XNOR d[n]. A three-tap FFE then bends the backplane into the 1 + z^-1 response, so the channel itself forms the duobinary shaping filter and the far pad carries three levels. The top and bottom levels decode as 1 and the middle level as 0, so a receiver needs only two thresholds and no decoder memory. The lane's own logic trains the FFE taps on far-end error counts and corrects the duty cycle of its four clock phases.

This is a pre-layout design, and no analog block is drawn. Every figure in this datasheet comes from the schematic netlists, from the model or from the channel model, none from an extracted layout, and each table or figure names the run that made it.

Operation
---------

The lane is quarter rate. Four 6.25 GHz phases (ck0, ck90, ck180, ck270, 40 ps apart) come from the bench, each through a clk_buf with a 6-bit duty code. ser16to4 divides ck0 by four into clk_div (1.5625 GHz), captures a 16-bit word from the logic on the falling edge of clk_div, and forms the main, pre and post copies of the data, the pre copy one UI early and the post copy one UI late. Each of its twelve lanes is retimed on the rising edge of ck(k+2). Three CML 4:1 serialisers switch lane k during the window in which ck(k) and ck(k-1) are both high, and drive the three taps of a current-summing CML driver with 50 ohm loads. Tap currents are binary-weighted units mirrored from a 50 uA reference, at most 32 units in all.

Bit 0 of each word is sent first. After rst falls, frame 0 begins on the first rising edge of ck0 that comes at least 80 ps later at ser16to4, clk_div first rises at the start of frame 1, and bit n of the first word captured leaves in lane n mod 4 of frame 5 + n div 4.

The logic starts the duty loop and the tap search by writes to CONTROL and keeps their results in DUTY and TAPS, which drive the lane's static code pins. Both are described below under Duty loop and Tap search.

A unit is 250 uA in the plan and 191.70 (ss_hot) to 250.93 uA (ff_hot) in the driver as built, 230.95 uA at tt (bench ``driver``, figure unit_ua, schematic, run of 2026-12-21 19:37 UTC). The slow corners stay under 250 uA, because the rvt switch slices that keep the output capacitance near its budget leave the units' tails lower than the tail copy in bias.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V, 5% either way
   * - ck0, ck90, ck180, ck270
     - in
     - quarter-rate phases, 6.25 GHz
   * - iref
     - in
     - 50 uA reference current, flowing into the pin
   * - rst
     - in
     - chip reset, holds the divide-by-4 with clk_div low
   * - d0 to d15
     - in
     - word from the logic's 2:1 stage, launched on the rising edge of clk_div
   * - clk_div
     - out
     - 1.5625 GHz to the logic
   * - main0 to main4, pre0 to pre2, post0 to post3
     - in
     - tap currents in binary-weighted units (250 uA in the plan), static CMOS
   * - pre_neg, post_neg
     - in
     - invert the pre or post copy
   * - dcc0_0 to dcc3_5
     - in
     - duty codes of ck0 to ck270, two's complement, bit 5 is the sign
   * - ds_sel0, ds_sel1
     - in
     - phase that the duty sensor reads (0 is ck0, 3 is ck270)
   * - ds_chop
     - in
     - swaps the sensed phase and its complement ahead of the selector, and the comparator's output with them
   * - ds_strobe
     - in
     - the comparator decides on its rising edge
   * - ds_out
     - out
     - high when the sensed phase is high for more than half its period, held until the next strobe

Registers
---------

The register block of the logic sits on a synchronous bus clocked by clk_word (781.25 MHz). Addresses are word addresses on bus_addr[3:0]. A write takes effect on the rising edge of clk_word where bus_write is high, and read data are valid on bus_rdata from the clock edge after bus_read. Every register returns to its reset value while rst is high, and fields not listed read as 0. The logic's own ports are listed in ``rtl/README.rst``.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset value
     - Access
   * - 0
     - CONTROL
     - [0] pattern (0 PRBS7, 1 PRBS31), [8] duty loop start, [9] tap search start
     - 0x00000000
     - [0] read-write, [8] and [9] write-only pulses that read as 0
   * - 1
     - STATUS
     - [0] duty busy, [1] duty done, [7:4] dcc_fail of phases 3 to 0, [8] tap busy, [9] tap done, [10] tap_fail, [11] fe_valid, [16] budget error, [17] busy error
     - 0x00000000
     - read-only, [17:16] sticky and cleared by writing 1
   * - 2
     - TAPS
     - [4:0] main, [10:8] pre, [11] pre_neg, [19:16] post, [20] post_neg
     - 0x001A0016 (the reset taps pre 0, main 22, post -10)
     - read-write, applied whole or refused
   * - 3
     - DUTY
     - [5:0] dcc0, [13:8] dcc1, [21:16] dcc2, [29:24] dcc3, two's complement
     - 0x00000000
     - read-write, refused while the duty loop runs
   * - 4
     - DUTY_WAIT
     - [15:0] ds_wait, word cycles before each strobe
     - 0x00000050 (80)
     - read-write
   * - 5
     - FE_CONFIG
     - [15:0] fe_timeout in word cycles, [31:16] fe_limit as a count
     - 0x01F41000 (4096, 500)
     - read-write
   * - 6
     - FE_OFFSET
     - [7:0] fe_offset in steps of 0.25 mV
     - 0x00000054 (84, 21 mV)
     - read-write
   * - 7
     - FE_REQUEST
     - [15:0] fe_tag, [16] fe_req
     - 0x00000000
     - read-only
   * - 8
     - FE_ANSWER
     - [15:0] fe_count, [31:16] tag of the trial it answers
     - 0x00000000
     - write-only, reads as 0
   * - 9
     - FE_BEST
     - [15:0] best count of the last tap search
     - 0x00000000
     - read-only

A write to TAPS is refused, and the sticky budget error is set, when main + pre + post exceeds 32 units. It is refused with the sticky busy error while the tap search runs, and a write to DUTY is refused the same way while the duty loop runs. The reset taps are the least-squares taps of the typical unit pulse within 32 units, generated into ``rtl/reset_taps.svh`` by ``make reset-taps``.

Blocks
------

The device counts are the transistors of each subcircuit in analog/, counted from the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Devices
   * - ser16to4
     - a divide-by-four of two TSPC flip-flops on ck0 (a Johnson counter), TSPC flip-flops for the capture register and the state copies, static holding latches for the groups read after the capture register changes, a 4:1 select and a polarity stage per lane, twelve slvt retimers sized for the serialiser that each drives, with matched true and complement output stages
     - 1000
   * - ser4to1 (x3)
     - a NAND2 pulse gate per lane folded into NOR2 steering gates that drive four slvt switch pairs over one lvt tail, 288/size ohm loads (size 2 for main, 1 for pre and post)
     - 57 each
   * - tx_driver
     - binary-weighted units, each with its own 12-fin rvt switch pair over a tail stack of 420 and 60 fins, switched at the tail gates by its code bit, 50 ohm loads
     - 96
   * - clk_buf (x4)
     - rising edge through nine inverters, four of whose nodes carry fixed nmos varactors, falling edge from a ramp discharged by two stacked nmos devices into a binary nmos varactor DAC, joined in a small latch
     - 73 each
   * - bias
     - the reference split 2:3 through resistors into two diodes of the same current density, one biasing the swing loop and one copied by stacked mirrors into the units' tail stack at 1/13 scale (vbn), and a two-stage amplifier that sets the serialiser tails (vbs) so that a replica of one serialiser side at 1/13.8 of its current drops 0.484 vdd, a ratio of two resistors to the supply
     - 32
   * - duty_sensor
     - a chopper per phase ahead of a 4:1 selector, 100 kohm and 190 fF filters, a StrongARM comparator with a set-reset latch, and the output swapped back with the chop state
     - 137
   * - tx_pad
     - 150 fF per side with its ESD, half to each rail
     - 0

Capture window
~~~~~~~~~~~~~~

The logic launches d[15:0] on the rising edge of clk_div, and ser16to4 captures it on the falling edge, 320 ps later. Bench ``ser16to4`` finds the own setup and hold times of every register kind at the corner in short decks of a few copies with their real loads and clock drivers, counts every margin after them, and checks every period of clk_div against four ck0 periods. It refers the capture register's times to clk_div at the block's pin and launches the even words at the rising edge of clk_div and the odd words 40 ps ahead of the capture setup time, so both ends of the window left to the logic are run at every corner. The logic's flow takes the clk_div delay from ck0 as the source latency of its clock, the capture setup time as the output delay of d[15:0] and the capture hold time for its hold check. The table gives the figures of bench ``ser16to4`` from runs of 2026-12-21 between 20:03 and 20:19 UTC.

.. list-table:: Capture window of ser16to4, nominal wire loads, schematic
   :header-rows: 1

   * - Corner
     - clk_div delay from ck0
     - Capture setup time at d[15:0]
     - Capture hold time at d[15:0]
   * - tt
     - 38.3 ps
     - 27.6 ps
     - 44.4 ps
   * - ss_hot
     - 50.1 ps
     - 33.2 ps
     - 25.8 ps
   * - ss_cold
     - 46.3 ps
     - 30.9 ps
     - 30.1 ps
   * - ff_cold
     - 31.3 ps
     - 18.2 ps
     - 58.4 ps
   * - ff_hot
     - 33.9 ps
     - 19.8 ps
     - 49.2 ps

Tap search
----------

The logic (``rtl/``) runs on a 781.25 MHz word clock divided from clk_div and holds the PRBS7 and PRBS31 generators, the precoder, the 2:1 stage that launches d[15:0] at 1.5625 GHz, the register block, the duty loop and the tap search.

The tap search starts from the taps in place, which are the reset taps (pre 0, main 22, post -10, the least-squares taps of the typical unit pulse) unless TAPS was written. It makes two passes, each scanning post, pre and main over their whole ranges within 32 units. Each trial writes all taps at once and raises fe_req with a 16-bit tag. The far end answers through the FE_ANSWER register with its error count and the same tag, counted with each threshold moved fe_offset (21 mV by default) into its eye. The lowest count wins, and an equal count goes to the setting with more units. A trial without an answer within fe_timeout, or a best count above fe_limit, sets tap_fail and restores the reset taps. Otherwise the best taps stay in TAPS and their count in FE_BEST.

The benches ``model`` and ``lane`` run this search in Icarus on the model of the lane at each corner, print tap_fail as a figure, and then judge the model and the transistor lane at the taps that the logic holds, which after tap_fail are the reset taps. Row training requires tap_fail to be 0 on the model at every corner. In the sign-off run of 2026-12-22 01:03 UTC the search kept pre 0, main 23, post -9 at every corner after 135 trials, with best counts from 2 (ff_hot) to 289 (ss_hot) against the fe_limit of 500 (benches ``model`` and ``lane``, schematic unit pulse). The sign-off run of 2026-12-21 21:49 UTC kept the same taps at every corner.

Choosing FE_OFFSET
~~~~~~~~~~~~~~~~~~

The far end counts a bit when its sample lies within fe_offset of a threshold, so the counts rank settings only once the smaller eye is below about twice fe_offset. With 2032 bits a trial and an fe_limit of 500, the search ends in tap_fail once the largest eye that any setting gives falls below about 1.7 times fe_offset. The default of 21 mV (FE_OFFSET 84) suits the schematic lane at ss_hot, whose reset taps gave a 43.35 mV eye and a count of 30 with the unit pulse of bench ``model`` of 2026-12-21 08:13 UTC. With the driver of the sign-off run of 2026-12-22 01:03 UTC the best count at ss_hot is 289 and the margin at an estimated 1e-12 is 17.63 mV, which places that lane between the scales 0.9 and 0.85 of the table below by its count.

For a weaker lane or a longer channel, FE_OFFSET should be lowered to about 0.45 of the smaller eye that the model gives at the reset taps, which keeps the best count at a few tens of bits. A larger offset makes the count follow how many samples lie near the thresholds rather than the worst of them, so the search moves to taps with less margin, and a lane 20% weaker than the schematic at ss_hot ends in tap_fail with 20.28 mV of margin left at the reset taps. Once the counts saturate, the search's best setting is far off (pre 0, main 29, post 3 at a scale of 0.8, with a margin of -19.06 mV), and the lane keeps working only because tap_fail restores the reset taps. After tap_fail, FE_OFFSET can be lowered and the search started again, since the reset taps stay in place meanwhile.

The table gives the search on the model with the ss_hot unit pulse of bench ``model`` (schematic, run of 2026-12-21 08:13 UTC) scaled to stand for a weaker lane. Each cell gives the best count and the taps that the logic holds with the margin at an estimated 1e-12 (1 mV rms noise, 0.4 ps rms random jitter). The searches at scales 1.0 and 0.8 with 21 mV ran on the RTL in Icarus. The others were replayed outside the benches by a Python copy of the search, which gives the RTL's trials, counts and taps at both of those points.

.. list-table::
   :header-rows: 1

   * - Scale
     - Eye at reset taps (mV)
     - 21 mV
     - 17 mV
     - 14 mV
   * - 1.0
     - 43.35
     - 30, reset taps, 28.17 mV
     - 0, reset taps, 28.17 mV
     - 0, reset taps, 28.17 mV
   * - 0.9
     - 39.02
     - 240, (0, 23, -9), 21.30 mV
     - 0, reset taps, 24.24 mV
     - 0, reset taps, 24.24 mV
   * - 0.85
     - 36.85
     - 478, (0, 23, -9), 19.50 mV
     - 11, reset taps, 22.27 mV
     - 0, reset taps, 22.27 mV
   * - 0.8
     - 34.68
     - tap_fail (690), reset taps, 20.28 mV
     - 56, (0, 23, -9), 17.69 mV
     - 0, reset taps, 20.28 mV
   * - 0.7
     - 30.35
     - tap_fail (809), reset taps, 16.28 mV
     - 413, (0, 23, -9), 14.05 mV
     - 14, reset taps, 16.28 mV
   * - 0.6
     - 26.01
     - tap_fail (998), reset taps, 12.25 mV
     - tap_fail (758), reset taps, 12.25 mV
     - 276, (0, 23, -9), 10.36 mV

When every setting near the reset taps counts 0, the search keeps the reset taps, which already use all 32 units, so an offset well below half the eye finds nothing better than they are.

Duty loop
---------

Each clk_buf moves only the falling edge of its phase, by 0.4004 ps a code at tt (row duty_code_step, bench ``clk_buf``, schematic, sign-off run of 2026-12-22 01:03 UTC). Its rising edge passes only inverters, and no resistor or capacitor sets the delay of either path, so the balance at code 0 is set by fin counts. The four nodes of the set chain that fall on the rising edge of ckin carry nmos varactors of the DAC's kind, which makes the chain follow the reset ramp over process, supply, temperature and wire load. The error at code 0 must stay within 1.55 ps either way (row duty_error_at_zero). That is the room left at the smallest allowed step of 0.3 ps, 31 steps, after the 4 ps injected, 12 steps of accepted sensor offset and half a step.

The duty sensor sits on the four clock buffer outputs at the main serialiser's clock input. It chops the selected phase against its complement ahead of the selector, averages the pair in a filter of 100 kohm and 190 fF a side and compares the two filter outputs in a strobed comparator, whose decision is swapped back with the chop state.

The loop in the logic takes ck0, ck90, ck180 and ck270 in turn. For each phase it finds the trip code of the sensor in both chop states, stepping the code by one a decision, and sets the phase's code to their mean, which cancels the comparator's offset. A phase on a rail, after 128 decisions without a reversal or with trip codes more than 24 apart sets its bit of dcc_fail and gets back the code it had before the loop. With the default ds_wait of 80 word cycles a decision takes 110 ns. Bench ``duty`` runs the same loop in Icarus on a model whose trip points and code steps come from transistor runs of each mismatch seed, and then applies the settled codes to the transistor clock path (see Duty correction).

Channel
-------

The bench channel is 14 inches of edge-coupled 100 ohm stripline: a 3 inch line card, a connector, an 8 inch backplane, a connector and a 3 inch line card. Both traces of a pair are centred between two planes, with the geometry below. The odd-mode and even-mode impedances come from the closed form for coupled strips of zero thickness in S. B. Cohn, Shielded Coupled-Strip Transmission Line (IRE Transactions on Microwave Theory and Techniques, October 1955). The ladder holds the odd mode at exactly 50 ohm and takes the even mode from that formula.

.. list-table::
   :header-rows: 1

   * - Section
     - Trace width
     - Spacing
     - Plane spacing
     - eps_r
     - Odd mode (Cohn)
     - Even mode (Cohn)
   * - line card
     - 125 um
     - 150 um
     - 300 um
     - 4.2
     - 49.8 ohm
     - 57.9 ohm
   * - backplane
     - 180 um
     - 200 um
     - 400 um
     - 3.9
     - 49.8 ohm
     - 57.6 ohm

Every inch is a lumped loss section followed by an ideal lossless line. The skin loss is a chain of series R-L pairs fitted to the square root of frequency, and the dielectric loss a set of shunt R-C branches fitted to G proportional to frequency. Each trace runs to the planes through one such inch at the even-mode impedance, and a third copy of the inch, scaled to 735 ohm on the line card and 759 ohm on the backplane, runs between the two traces. In a homogeneous dielectric this line between the traces is the pair's coupling capacitance and mutual inductance together, and it brings the odd mode down to 50 ohm. All three copies are scaled from one section, so both modes have one delay and one loss per inch. The even mode's series resistance, dc included, is therefore 15% above the odd mode's, which overstates its conductor loss by about as much. Each connector is 45 fF, 90 pH and 45 fF a side in the odd mode. Its pins are coupled with k = 0.071 and its pads carry 3.0 fF between them, so its even mode keeps the backplane's ratio of 1.15 to the odd-mode impedance. The far pads (150 fF per side) and the 100 ohm differential termination belong to the bench and do not move with the corner. The ladder is written by ``channel/gen_backplane.py``, which also writes the Touchstone file that the model reads.

Bench ``channel`` gives the figures below, pad to pad with the pads excluded, between 50 ohm ports (``signoff sim signoff/pintrel.toml channel``, 2026-12-21 07:01 UTC, channel model in ngspice ac and transient). The common-mode loss is Scc21 with 25 ohm common-mode ports, and the mode conversion is Scd21, the common mode at the far end per differential wave sent. The conversion is printed as the ac analysis gives it, floored at -200 dB. The pair is exactly symmetric, so the analysis gives only rounding error (about -290 dB) and the figure reads the floor.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - differential loss at 12.5 GHz (loss_12g5_db)
     - 16.012 dB
   * - differential loss at 6.25 GHz (loss_6g25_db)
     - 8.654 dB
   * - common-mode loss at 12.5 GHz (cm_loss_db)
     - 15.990 dB
   * - differential to common-mode conversion at 12.5 GHz (mode_conversion_db)
     - -200 dB (the floor)
   * - transient pulse against the inverse FFT of Sdd21 (pulse_error_pct)
     - 0.02%

.. image:: plots/channel_loss.png

Results
-------

The eye below is the transistor lane's at tt on the schematic, with the taps that the tap search kept on the model. The bathtub is the model's statistical eye of random precoded data at tt, the vertical opening of each eye at an estimated 1e-12 against the sampling phase, with 1 mV rms noise at the far pad, 0.4 ps rms random jitter and the serialiser lanes' measured timing offsets. The training trace shows the tap search's trials and counts on the model at tt from the logic bench. The second eye is that of the corner with the smallest eye in the same run. An eye's height is its lowest outer sample less its highest inner sample at one sampling phase, and its width, on the transistor lane (row eye_width) as on the model, is the span of sampling phase over which the smaller eye's height stays positive, its threshold set anew at each phase. That span is wider than the opening at fixed thresholds, where a receiver's slicer sits and where the benches decode, and no bench reads the opening at fixed thresholds. ``make plots`` draws all four from the last sign-off run, and each plot names what it shows. The tables that follow are written by ``make results`` from the same run, which they name.

.. image:: plots/eye_tt.png

.. image:: plots/eye_ss_hot.png

.. image:: plots/bathtub_tt.png

.. image:: plots/training.png

.. include:: results.rst

Energy by block
---------------

The lane draws 0.424 pJ/bit at tt (10.6 mW at 25 Gb/s) against the specification's 1.6 pJ/bit and its stretch row of 0.8 pJ/bit, and 0.350 (ss_cold) to 0.514 pJ/bit (ff_hot) over the corners (bench ``lane``, schematic, sign-off run of 2026-12-22 01:03 UTC). The supply of the lane feeds every analog block, the four clock buffers included, while the kit buffer cells that bring in the clocks and data sit on a bench supply of their own. The table "Power of each block at each corner" on the results page splits the lane's power by block from the block benches of the same run.

At tt the driver with its bias takes 5201 uW, about half of the lane. The three serialisers take 3916 uW, the four clock buffers 1600 uW, ser16to4 444.5 uW and the duty sensor 86.6 uW. The plan's energy budget gives 5.6 mW to the driver, 4 mW to the serialisers, 2.4 mW to the clock buffers, 2 mW to ser16to4 and 0.2 mW to the bias and sensor, 14.2 mW or 0.57 pJ/bit in all. Every block is within its line at tt and at the slow corners, with the bias counted in the driver's figure. At ff_cold and ff_hot the driver and bias reach 5706 and 5928 uW and the serialisers 4790 and 4910 uW, above their lines of 5.6 and 4 mW, while the lane stays at 0.495 and 0.514 pJ/bit. The serialisers' miss is the pending row serialiser_power_fast. The swing loop holds the swing at 0.484 vdd, so at 0.735 V with the load resistors 10% low the tails carry more current. The driver's line is the plan's and has no row of its own.

The block benches add up to 3.1% (ss_hot) to 6.4% (ff_cold) more than the lane's own figure in that run. Each block bench loads its block with its real next stage, but at an operating point of its own, while the lane runs the taps that the search kept (pre 0, main 23, post -9) with every duty code at 0 and the duty sensor idle. The split of the difference was not measured, so the shares are estimates, and the lane's own figure is the one that row energy judges.

Statistical eye
---------------

The model estimates the vertical opening at 1e-12 (row margin_1e12) for random precoded data, because a switch ASIC sends scrambled traffic, so every precoded symbol is taken as independent and equally likely to be 0 or 1. At each sampling phase and in each of the four serialiser lanes, the cursors of p[n] and p[n-1] set the class of the bit (top, middle or bottom). The two values of every other cursor over one pattern period of 508 UI (20.3 ns) are convolved on a voltage grid of 1/16 of the Gaussian sigma, and each cursor that falls between two grid points is split between them so that its variance is kept. Cursors further out fold onto that span. At tt the cursors at both ends of the span are about 2e-5 of the main cursor, and none falls below the cut of 1e-6 of the largest cursor. The Gaussian holds 1 mV rms of far-pad noise and, to first order, 0.4 ps rms of random jitter on every slot, with each slot's drive squared taken at its mean over random data. The lanes' measured timing offsets are in the cursors. Each eye's opening is the span of thresholds that its outer and inner bits cross with a mean probability of 1e-12 over the lanes and the class, and the margin is the smaller eye's opening at its best phase. On the ideal lane of the table below, the grid makes the opening read 0.04 mV lower than a grid eight times finer.

The model also prints margin_pattern_mv, the same estimate with the 508 bits of the precoded PRBS7 as the only sequences. The pattern never holds the worst runs of the other cursors, so it reads higher and has no row. The bit-by-bit run still sends the precoded PRBS7.

.. list-table:: Random data against the pattern, taps 0, 22, -10, 1 mV rms noise
   :header-rows: 1

   * - Lane
     - Jitter
     - Random data
     - Pattern
   * - bench ``model`` at tt, schematic unit pulse (2026-12-21 18:47 UTC)
     - 0.4 ps rms
     - 27.88 mV
     - 32.50 mV
   * - ideal lane, 250 uA a unit for one UI into the pads and the committed channel (unit test test_random_data_on_the_committed_channel in tests/test_model_link.py)
     - none
     - 32.54 mV
     - 38.20 mV

With the driver of the sign-off run of 2026-12-21 21:49 UTC and the taps that the tap search kept there (0, 23, -9 at every corner), the random-data margin is 23.68 mV at tt, 17.63 mV at ss_hot, 19.55 mV at ss_cold, 24.03 mV at ff_cold and 24.79 mV at ff_hot, and the pattern figure is 3.8 to 4.6 mV higher at each corner (bench ``model``, schematic unit pulse).

The Design review of the plan (section Review of the corners design, finding T7) gives an independent calculation on an ideal linear lane with the same taps and noise: 32.3 mV for random data and about 36.6 mV for the pattern. The model's ideal lane agrees with the random-data figure within 0.3 mV, and its pattern figure is 1.6 mV higher, so the two ideal lanes are not exactly alike.

Level ratio over mismatch
-------------------------

The level_ratio row is read on the differential far-pad voltage of a lane without mismatch, so it shows only the imbalance between the P and N halves that the circuits have by design. ``make level-ratio-seeds`` runs the transistor lane again at ss_hot and ss_cold for each of the mismatch seeds 1 to 8 (bench ``lane_seed``, ``python3 -m bench.lane --seed N``). Every transistor of the lane's blocks gets a threshold offset of its own, drawn with a sigma of 34 mV over the square root of its fin count, while the kit buffer cells of the bench get none. The unit pulse and the tap search on the model are those of the corner without mismatch, so each seed runs with the taps of its corner. Each run sends the same pattern as bench ``lane`` and compares 256 bits, because the eye height needs both halves of the precoded PRBS7.

.. level-ratio-seeds: written by make level-ratio-seeds (python -m bench.level_ratio_seeds) from its runs; do not edit

The table below comes from the transistor lane on the schematic netlists, run by ``make level-ratio-seeds`` into build/level_ratio_seeds (the last run finished at 2026-12-22 01:47 UTC).

.. list-table:: Level ratio of the transistor lane over mismatch seeds, schematic
   :header-rows: 1

   * - Seed
     - Corner
     - Level ratio
     - Eye height
     - Errors
     - Bits compared
   * - 1
     - ss_hot
     - 0.981
     - 27.02 mV
     - 0
     - 256
   * - 2
     - ss_hot
     - 0.979
     - 35.01 mV
     - 0
     - 256
   * - 3
     - ss_hot
     - 0.983
     - 27.67 mV
     - 0
     - 256
   * - 4
     - ss_hot
     - 0.998
     - 24.94 mV
     - 0
     - 256
   * - 5
     - ss_hot
     - 0.978
     - 28.30 mV
     - 0
     - 256
   * - 6
     - ss_hot
     - 0.977
     - 32.46 mV
     - 0
     - 256
   * - 7
     - ss_hot
     - 0.982
     - 33.14 mV
     - 0
     - 256
   * - 8
     - ss_hot
     - 0.983
     - 32.51 mV
     - 0
     - 256
   * - 1
     - ss_cold
     - 0.980
     - 27.62 mV
     - 0
     - 256
   * - 2
     - ss_cold
     - 0.975
     - 36.67 mV
     - 0
     - 256
   * - 3
     - ss_cold
     - failed: lane: ngspice exit 1, see build/level_ratio_seeds/seed3/spec/lane_seed/ss_cold/lane.log
     - no figure
     - no figure
     - no figure
   * - 4
     - ss_cold
     - 0.999
     - 24.39 mV
     - 0
     - 256
   * - 5
     - ss_cold
     - failed: lane: ngspice exit 1, see build/level_ratio_seeds/seed5/spec/lane_seed/ss_cold/lane.log
     - no figure
     - no figure
     - no figure
   * - 6
     - ss_cold
     - 0.975
     - 32.35 mV
     - 0
     - 256
   * - 7
     - ss_cold
     - 0.979
     - 33.58 mV
     - 0
     - 256
   * - 8
     - ss_cold
     - 0.980
     - 34.25 mV
     - 0
     - 256

The worst level ratio is 0.975 (seed 2, ss_cold), within the specification's 0.9 to 1.1. The smallest eye is 24.39 mV (seed 4, ss_cold). The finished runs made 0 errors in 3584 compared bits.

2 of the 16 runs failed and give no figure.

The runs took 150.9 CPU minutes in all.

.. end of level-ratio-seeds

Each run starts from the stored states that the lane deck holds while its operating point is found, because with mismatch at the slow corners the deck found no operating point without them (see Stored state at the operating point in the failures notes).

The level ratio holds within 0.975 to 0.999 over every finished run. The eye does not hold its row under mismatch. Row eye_height is judged on the lane without mismatch (33.60 mV at ss_hot in the CI run of 3096a3e), while with mismatch the smaller eye falls to 24.39 to 36.67 mV, and below 30 mV in 6 of the 14 finished runs. The same sweep on the design of 2026-12-21 15:12 UTC, before the driver's rvt switch slices, the swing loop in the bias and the present clk_buf, gave 34.72 to 51.79 mV. With seeds 3 and 5 at ss_cold the lane deck finds no operating point. Both findings are on the pending list (eye_height_mismatch and lane_seed_operating_point).

Duty correction
---------------

Bench ``duty`` checks the loop at every corner over the mismatch seeds 1 to 8, with a threshold offset on every transistor of the IP. The phases enter through kit buffer cells with 4 ps on their falling edges (ck0 and ck180 late, ck90 and ck270 early). The four clk_buf drive the clock pins of the three serialisers, a capacitor equal to the ser16to4 clock pins measured at the corner, and the sensor. For each seed the bench makes three kinds of transistor run, all from one deck structure:

- a drive run that senses ck0 and ck90 in both chop states with the phases at codes (-13, 5, -13, 5), and then ck270 and ck180 with them at (-5, 13, -5, 13), which gives each phase's code step and the selector's own error in each chop state (the mean of v(drive_p) - v(drive_n) over one period, converted to ps, less the phase's duty error read from the clock edges behind the same drive edges),
- short runs with the clocks held and the filter preset by .ic, which find the comparator's threshold by a bisection of five levels over 8 ps of sensed error either side of zero, each run ended once both sides of the comparator and ds_out have reached their rails. Levels more than 1.2 ps from zero are run only where the bracket ends on one, so a seed takes three or four runs,
- a run of the clock path with the settled codes.

The drive run is timed against the clock edges at the serialiser clock inputs. A short run of the first state's deck for seed 1 measures the rising and falling delay of each phase's clock path at the corner, and each change of ds_sel or ds_chop, which flips one control bit, then comes 178 ps ahead of a clock edge of the newly sensed phase at those inputs. The state's window opens 25 ps ahead of that edge. The codes change once, at least 100 ps ahead of the pulses that hold the window's first clock edge and the one before it. A window counts only if its first drive edge, the one nearest the change, comes back exactly one period later to within 0.05 ps, and the bench fails otherwise.

The first two runs give the duty error at which ds_out flips for each phase and chop state. The RTL loop then runs in Icarus on a model with those trip points and code steps, and the settled codes go to the third run, where the duty error (high time less 80 ps at vdd/2), the rising-edge skew between adjacent phases and the four windows are read at the serialiser clock inputs. The chop residual is the mean of the two chop states' sensor errors. All figures are from the schematic, and the figures of every corner of the last sign-off run are in the table "Rows at every corner" of the results page (rows duty_residual, duty_chop_residual, duty_rise_skew and duty_window_error).

The residual meets its row at every corner without dcc_fail, from 0.43 ps at ff_hot to 0.60 ps at ss_cold, and also at ss_hot with doubled wire loads and at ss_hot_low_rc (runs of 2026-12-21 20:29 to 21:09 UTC, listed under Drive run timed for the earlier clock path in the failures notes). The rising-edge skew reads 1.92 ps at ff_cold to 4.92 ps at ss_hot with doubled wire loads, and the window error 1.73 to 3.03 ps. The rising edge passes nine inverters, the latch and four driver stages, and their offsets spread it by more than the 0.7 ps that row duty_rise_skew allows. The chop residual misses at the slow corners, because the complement inverter ahead of the chopper is the one part of the sensor that chopping does not cancel, and its rise-fall error follows the clock edge rate. These three misses are rows of the pending list, with the attempts in the failures notes.

The bench takes about 10 CPU minutes a corner, 548.1 to 560.0 s in the sign-off run of 2026-12-22 01:03 UTC, against the 6 of the plan's ledger (pending row duty_cpu). In runs of ``signoff sim signoff/pintrel.toml duty`` started at 23:29 and 23:36 UTC on 2026-12-21 it took 576.2 s at tt and 629.5 s at ss_hot, of which the drive runs took 418 and 459 s. Each of the eight states needs about 150 ps for the new selection to settle and a period and a half for its window and the check.

Duty loop on transistors
~~~~~~~~~~~~~~~~~~~~~~~~

``make duty-loop`` closes the loop of ck0 on transistors for mismatch seed 1 at tt, in the deck of bench ``duty``. Each decision is a transistor run of the whole decision time of the RTL loop (80 word cycles of ds_wait and the strobe, 110 ns), with the code, ds_sel and ds_chop that the RTL in Icarus holds at that strobe, and the filter starts from the voltages at the end of the run before. The comparator is strobed at the end of the run and its ds_out goes back to the RTL. The first run starts from the filter voltages that the model gives for the start code. The loop starts ck0 at the code where the model puts the trip in the low chop state, and it stops after DUTY_DECISIONS decisions.

The run recorded here is ``signoff sim signoff/pintrel.toml duty_loop --corner tt -D duty_decisions=4`` of 2026-12-21, finished before 10:12 UTC (schematic), on the clk_buf of that time, whose rising edge passed an RC ramp. It has not been run on the present clk_buf. The model of seed 1 from the same deck puts the trip of ck0 between codes -7 and -6 in the low chop state and between -8 and -7 in the high one, so it expects the loop to settle at -7 after four decisions. Three of the four decisions finished, at 21 to 23 CPU minutes each, and are listed below.

.. list-table:: Duty loop of ck0 on transistors, tt, seed 1 (make duty-loop, schematic)
   :header-rows: 1

   * - Decision
     - Code
     - ds_chop
     - ds_out
     - filter_p - filter_n at the strobe
     - Duty error of ck0
     - CPU time
   * - 1
     - -6
     - 0
     - 1
     - 4.95 mV
     - 0.57 ps
     - 1274 s
   * - 2
     - -7
     - 0
     - 1
     - 1.33 mV
     - 0.17 ps
     - 1243 s
   * - 3
     - -8
     - 0
     - 0
     - -2.77 mV
     - -0.29 ps
     - 1362 s

The low chop state reversed between codes -8 and -7, one code below the model. At code -7 the comparator gave 1 with 1.33 mV on the filter, where the runs with the clocks held put its threshold at 4.31 mV, so with the clocks running its threshold lies at least 3 mV (0.34 ps of duty error) lower. That shift moves both trip points with opposite signs, as the comparator's offset does, so it cancels in the settled code to within a code. The loop had not yet reached the high chop state's reversal, so no settled code on transistors is recorded.

.. image:: plots/duty_settling.png

Other modes
-----------

Two modes beyond the specification have make targets of their own, outside CI, and no row reads their figures: the transistor lane sending PRBS31, and the model at 28 Gb/s. Every figure below comes from the schematic netlists with nominal wire loads, or from the model where the table says so.

PRBS31 through the transistor lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lane-prbs31`` runs bench ``lane_prbs31`` (``python3 -m bench.lane --prbs31``) at tt. It takes every step of bench ``lane`` and then sends the precoded PRBS31 of the logic's long_pattern mode through the transistor lane in place of the PRBS7. The generator is x^31 + x^28 + 1 from the all-ones state with bit 0 of each word first, and a unit test compares its first eight words with those of ``rtl/prbs.sv`` run in Icarus. The tap search and the model keep the PRBS7, and the lane runs with the taps that the search kept on the model at tt.

The compared bits are bits 16 to 271 after reset, as in bench ``lane``. From the all-ones state the first 28 bits are 0, and the 256 compared bits hold only 84 ones, so they carry 69 top, 172 middle and 15 bottom levels, where a PRBS7 period carries 64, 128 and 64. The lower eye and the level ratio therefore rest on 15 bottom bits. A run of 256 bits shows that the lane decodes the pattern and proves no error rate. Its eye holds neither pattern's worst sequences, so it is no margin against the PRBS7 figures, and agreement compares the model's PRBS7 eye with the transistor PRBS31 eye.

.. list-table:: Transistor lane at tt, taps 0, 23, -9, schematic
   :header-rows: 1

   * - Figure
     - PRBS31
     - PRBS7
   * - Errors in bits compared
     - 0 in 256
     - 0 in 256
   * - Eye height (smaller eye)
     - 41.30 mV
     - 38.82 mV
   * - Upper and lower eyes
     - 41.30 and 47.04 mV
     - not listed
   * - Eye width (span of phase open)
     - 0.803 UI
     - 0.742 UI
   * - Level ratio
     - 1.066
     - 0.980
   * - Energy
     - 0.417 pJ/bit
     - 0.424 pJ/bit
   * - Agreement with the model
     - 6.6%
     - 13.4%

The PRBS31 column comes from ``signoff sim signoff/pintrel.toml lane_prbs31 --corner tt``, which finished at 2026-12-22 01:18 UTC. It took 628.1 CPU seconds, of which the transient of 372 bits took 560.4 s (1.51 s a bit). The tap search kept 0, 23, -9 after 135 trials with a best count of 6, and the model gave a 44.02 mV eye and 23.69 mV of margin at an estimated 1e-12. The PRBS7 column is bench ``lane`` at tt in the sign-off run whose report.json was written at 2026-12-22 01:03 UTC, as listed on the results page.

28 Gb/s on the model
~~~~~~~~~~~~~~~~~~~~

``make model-28g`` runs bench ``model_28g`` (``python3 -m bench.lane --model --rate 28``) at tt and ss_hot. The UI is 35.714 ps and the four bench clocks run at 7 GHz. The unit pulse and lane timing decks of bench ``model`` run with the clocks and the data sources timed for that rate, with the port capacitance taken at 14 GHz and the pulse kept on a grid of 1/143 UI (0.2498 ps). The unit pulse file gives the UI as 143 samples, which the tap search reads. The channel, the far pads, the noise (1 mV rms) and the random jitter (0.4 ps rms) are those of 25 Gb/s. The tap search runs in Icarus on the model from the reset taps with FE_OFFSET at its default of 21 mV, and the model then judges the taps that the logic holds. At 25 Gb/s the benches write the same decks as before, byte for byte.

.. list-table:: Model at 28 and 25 Gb/s, unit pulses from the schematic
   :header-rows: 1

   * - Figure
     - tt, 28 Gb/s
     - tt, 25 Gb/s
     - ss_hot, 28 Gb/s
     - ss_hot, 25 Gb/s
   * - tap_fail
     - 0
     - 0
     - 1
     - 0
   * - Taps held
     - 0, 22, -10
     - 0, 23, -9
     - 0, 22, -10 (reset)
     - 0, 23, -9
   * - Trials, best count
     - 133, 48
     - 135, 6
     - 151, 728
     - 135, 289
   * - Eye height
     - 42.18 mV
     - 44.02 mV
     - 34.81 mV
     - 36.07 mV
   * - Eye width (span of phase open)
     - 0.838 UI
     - 0.779 UI
     - 0.833 UI
     - 0.775 UI
   * - Margin at 1e-12, random data
     - 22.55 mV
     - 23.69 mV
     - 16.51 mV
     - 17.63 mV
   * - Margin at 1e-12, PRBS7
     - 26.72 mV
     - 28.29 mV
     - 20.03 mV
     - 21.40 mV
   * - Errors in 100,000 bits
     - 0
     - 0
     - 0
     - 0
   * - Largest lane offset
     - 0.003 ps
     - 0.001 ps
     - 0.006 ps
     - 0.003 ps
   * - Driver capacitance a side
     - 33.73 fF
     - 33.85 fF
     - 31.09 fF
     - 31.26 fF
   * - CPU time
     - 68.4 s
     - 65.9 s
     - 64.4 s
     - 75.3 s

The 28 Gb/s columns come from ``signoff sim signoff/pintrel.toml model_28g`` at tt (finished 2026-12-22 01:22 UTC) and at ss_hot (01:24 UTC). The 25 Gb/s column at tt is the model part of the PRBS31 run above, whose unit pulse, tap search and model took 65.9 CPU seconds, and the one at ss_hot is ``signoff sim signoff/pintrel.toml model --corner ss_hot`` (01:25 UTC).

At ss_hot the tap search ends in tap_fail. The reset taps give a 34.81 mV eye, below the 1.7 times FE_OFFSET at which the counts stop ranking settings (see Choosing FE_OFFSET), so the best count of 728 exceeds fe_limit. The logic restores the reset taps, and the model still gives 16.51 mV at 1e-12 and no error in 100,000 bits. At 28 Gb/s FE_OFFSET should be lowered to about 0.45 of that eye. The same search, run by hand in Icarus on the ss_hot unit pulse of that run with FE_OFFSET written to 63 (15.75 mV) after reset (2026-12-22 01:33 UTC), ended without tap_fail after 133 trials with a best count of 4 and kept 0, 22, -10, so the eye and margin stay as in the table. Written to 84, the same hand run gave the bench's count of 728 and tap_fail.

The 4:1 serialisers and clk_buf work at 7 GHz with every duty code at 0. In the lane timing deck each lane's lone bit is one UI wide at half height to within the 0.25 ps grid, at tt and ss_hot, the four lanes peak within 0.15% of one another, and the lane offsets stay below 0.01 ps. The driver's edges cost little. At tt the drive current rises and falls from 20 to 80% in 4.6 to 4.7 ps at both rates, and the unit pulse's spectrum at the Nyquist frequency lies 0.14 dB (12.5 GHz) and 0.18 dB (14 GHz) below that of an ideal pulse of one UI. The margin is limited by the channel and the shorter bit. The insertion loss is 17.73 dB at 14 GHz against 16.01 dB at 12.5 GHz, and at tt the far-pad response to the driver's current, pads included, is 2.28 dB lower at 14 GHz. With the 25 Gb/s taps 0, 23, -9 the 28 Gb/s pulse at tt gives main cursors of 28.8 and 28.5 mV against 30.3 and 30.4 mV, and its first cursor after them grows from 1.4 to 3.0 mV, which closes the eye to 36.63 mV. The taps 0, 22, -10 that the search kept move a unit to the post tap, which cuts every cursor after the main pair to 1.1 mV or less at the cost of main cursors of 26.6 mV, and the eye is 42.18 mV, 4% below that at 25 Gb/s, with 1.1 mV less margin. The widths, edges, spectra and cursors were read from the lane timing and unit pulse files of these runs, the cursors with the model's far-pad pulse at each eye's phase.

Not run at 28 Gb/s: ser16to4, whose unit pulse decks leave it out and whose capture window shrinks from 320 to 286 ps, the duty loop, the transistor lane and the corners other than tt and ss_hot.

Logic layout
------------

The logic is placed and routed with the stock OpenROAD flow of the kit on the asap7 platform. ``make flow`` runs it in build/flow through ``flow/run.sh`` on every core, prints the figures of bench ``flow`` and draws the routed layout into ``doc/plots/layout_logic.png``. The layout is made again only when the logic or the flow's own files change: bench ``flow`` keeps a digest of them beside the run, and a second caller waits for a run in progress. ``make test`` starts the flow at once on four threads, beside the sign-off run, whose bench ``flow`` then reads the same layout. Synthesis maps to the slow library, and placement, clock tree and routing time and repair both the slow and the fast NLDM corners in one session, with a hold margin of 10 ps. The core is square with a utilisation of 30% and a placement density of 0.50, which leaves room for the clock trees, the hold buffers and the router around ASAP7's dense cell pins; at 40% and 0.60 the core was a quarter smaller and routing took about a fifth more processor time (failures notes, Logic).

The constraints (``flow/tx_logic.sdc``, in ps and fF) take the capture window of ser16to4 from the table in Capture window. One SDC serves both corners, so each figure is the larger of the slow and fast corners.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
   * - clk_div
     - 640 ps at its port, source latency 50.1 ps (clk_div delay from ck0, ss_hot)
   * - clk_word
     - generated from clk_div, divided by 2, on the buffer after the divider register's inverter
   * - d[15:0]
     - output delay to the falling edge of clk_div, 33.2 ps for setup (ss_hot) and -58.4 ps for hold (ff_cold)
   * - bus_addr, bus_write, bus_read, bus_wdata
     - input delay 60 to 420 ps on clk_word
   * - bus_rdata, fe_req, fe_tag
     - output delay 0 to 420 ps on clk_word
   * - main, pre, post, pre_neg, post_neg, dcc0 to dcc3, ds_sel, ds_chop, ds_strobe
     - output delay 0 to 640 ps on clk_word
   * - rst, ds_out
     - asynchronous, at most 640 ps to their synchronisers, no hold check

Words cross from clk_word into ser2to1 on the second clk_div edge after launch, which the SDC states as a multicycle path of 2 for setup and 1 for hold. The SDC derates every cell and net by 5%, early and late. Bench ``flow`` reads the derate back from the timer at the end of the flow, as the change in the data delay of the worst setup and hold paths once the derate is removed, so a flow that lost its derate reads 0.

.. include:: logic_layout.rst

.. image:: plots/layout_logic.png

The plot shows the router's metals of the layout that bench ``flow`` read, drawn by ``make layout-plot``: M2 blue, M3 green, M4 orange, M5 red, M6 purple and M7 grey. The horizontal M2 lines are the cell rows' supply rails, the wide stripes the power grid on M5 and M6, and the cells' own M1 is left out.

Wire loads
----------

Doubling every wire load (cwire 0.30 fF) moves the figures of the lane itself very little and the timing inside ser16to4 the most. The biggest moves are the following.

- The setup margin of ser16to4 (row ser16to4_setup) falls by 20.98 ps at ss_hot and 12.09 ps at ss_cold, to 17.01 and 26.77 ps. That is below the 30 ps of the row but positive, as the plan asks with doubled wire loads. Its hold margin rises by 13.68 and 13.27 ps there, and the longest retimer delay grows by 2.3 to 3.0 ps, to 33.77 ps at ss_hot against 35 ps.
- The agreement between the model and the transistor lane moves from 13.3 to 17% at tt, and the model's margin at an estimated 1e-12 rises by 2.4 mV at tt.
- The duty error of clk_buf at code 0 moves by 0.26 to 0.42 ps and stays within its 1.55 ps, and the duty residual stays within 0.52 ps. The rise skew grows by up to 0.297 ps and the chop residual by up to 0.082 ps (both at ss_hot), and both stay missed at the corners where they miss with nominal wire loads.
- The eye height rises by 0.13 to 0.33 mV and the span of phase over which the smaller eye is open by up to 0.077 UI (tt). The energy rises by 0.004 pJ/bit, the driver's output capacitance by up to 0.16 fF a side, and the return loss moves by 0.01 dB at most.

The margin run with three times the wire load (cwire 0.45 fF) at ss_hot breaks ser16to4. Its setup margin falls to -8.26 ps and its longest retimer delay reaches 83.8 ps, because main lanes 1 and 0 reach their retimers inside the retimers' own setup time (pending row ser16to4_triple_load). The transistor lane at ss_hot with three times the load still gives a 34.24 mV eye with no error in 256 compared bits and an agreement of 4.8% with the model.

These figures come from the ``make wire-loads`` runs that finished between 2026-12-21 21:57 and 22:09 UTC, compared with the sign-off run of 2026-12-21 22:50 UTC, all on the schematic netlists except the model's figures. The tables at the end of this section give every figure with its margin and run.

No block is drawn yet, so the wiring of a layout is stood in for by scaling the wire load of every local net (cwire, 0.15 fF at every corner). ``make wire-loads`` runs the benches lane, duty, model, ser16to4, clk_buf, ser4to1, duty_sensor, driver and return_loss at tt, ss_hot and ss_cold with every wire load doubled (PINTREL_WIRE_LOAD=2, 0.30 fF), which every bench applies through its corner. As a margin run it also runs ser16to4 and the lane at ss_hot with three times the wire load (0.45 fF). Each bench and corner is a ``signoff sim`` call of its own, in build/wire_loads/x2/BENCH/CORNER/ with the call's own output beside it in CORNER.log, so that a corner that fails leaves the figures of the others. Up to WIRE_LOAD_JOBS calls (6) run side by side, and every ngspice process runs one thread. The whole set takes over an hour of CPU time, so CI does not run it.

``python -m bench.wire_loads`` then writes the tables below from these runs and the last sign-off run in build/signoff/pintrel/. They hold every row of the sign-off configuration that these benches feed, at all three corners, and the block figures listed below. Each figure is read from the command.log of its bench run, and a row's figure must agree with the values.csv of the same run. A row that the specification judges at some corners only (energy at tt, driver_wrong_side at ss_hot and ss_cold) is shown without a margin elsewhere. The margin is the distance to the nearer limit, and a missed limit is set in bold. The change column gives how the margin moved, or how the figure moved where it has no limit.

.. list-table:: Block figures without a row of their own
   :header-rows: 1

   * - Figure
     - Limit in the table
     - Measures
   * - ``ser16to4.capture_setup_ps``
     - none
     - setup time of the capture register at d[15:0] against clk_div at the block's pin
   * - ``ser16to4.capture_hold_ps``
     - none
     - hold time of the capture register at d[15:0] against clk_div at the block's pin
   * - ``ser16to4.clk_div_period_error_ps``
     - none
     - largest departure of a clk_div period from four ck0 periods
   * - ``ser16to4.clk_div_delay_ps``
     - none
     - delay of clk_div after its ck0 edge
   * - ``ser16to4.window_margin_ps``
     - none
     - least distance of a retimed lane's change from the edges of its serialiser window
   * - ``driver.output_cap_ff``
     - at most 40 fF
     - driver output capacitance of one side at the pad
   * - ``clk_buf.error_at_zero_ps``
     - none
     - duty error of clk_buf at code 0
   * - ``duty.dcc_fail``
     - none
     - phases whose duty loop ended in dcc_fail
   * - ``model.margin_pattern_mv``
     - none
     - the model's eye opening at an estimated 1e-12 from the PRBS7 pattern alone

The limit of 40 fF is the plan's budget. The plan asks only that the setup and hold margins of ser16to4 (rows ser16to4_setup and ser16to4_hold) stay positive with every wire load doubled, while the table gives their margin against the 30 ps that holds with nominal wire loads.

A run whose bench stopped is marked failed with the last line that the bench printed besides its figures, or with the line of ``signoff sim`` on it where the bench printed none. A figure that it printed before it stopped is shown beside the reason but given no margin. A log that ends without cpu_s belongs to a bench that was cut off, which is also marked failed. A run that was never made is marked not run, and a figure that a passing run does not print is marked not printed, naming its bench and corner. In each of these cases the generator writes the tables and then exits with an error, which fails the target (``--partial`` keeps the exit status at 0). It stops without writing when a values.csv or log is garbled, when a log disagrees with its values.csv, when a deck ran with another cwire than the corner's times the run's factor, or when a run simulated other cells than the sign-off run.

.. wire-loads: written by make wire-loads (python -m bench.wire_loads) from its run and the last sign-off run; do not edit

The nominal figures come from the sign-off run of 2026-12-21 22:50 UTC in build/signoff/pintrel/ (signoff 1.6c, verdict OPEN), from its spec/values.csv and the command.log of each bench run, with cwire at 0.15 fF on every local net. The scaled figures come from ``signoff sim`` runs with PINTREL_WIRE_LOAD set, one run for each bench, corner and wire load, listed in the table of runs with the time each finished. Every figure comes from the schematic netlists, or from the model where the source column says so. A margin is the distance to the nearer limit, and a missed limit is set in bold.

.. list-table:: Margins with nominal wire loads and wire load x2 (cwire 0.3 fF)
   :header-rows: 1

   * - Figure
     - Corner
     - Source
     - Limit
     - Nominal wire load
     - Wire load x2
     - Margin change
   * - ``prbs_typical``
     - tt
     - schematic
     - at most 0, at tt
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``prbs_typical``
     - ss_hot
     - schematic
     - at most 0, at tt
     - 0, not judged at ss_hot
     - 0, not judged at ss_hot
     - figure 0
   * - ``prbs_typical``
     - ss_cold
     - schematic
     - at most 0, at tt
     - 0, not judged at ss_cold
     - 0, not judged at ss_cold
     - figure 0
   * - ``prbs_corners``
     - tt
     - schematic
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``prbs_corners``
     - ss_hot
     - schematic
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``prbs_corners``
     - ss_cold
     - schematic
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``bits_compared``
     - tt
     - schematic
     - at least 127
     - 256, margin 129
     - 256, margin 129
     - 0
   * - ``bits_compared``
     - ss_hot
     - schematic
     - at least 127
     - 256, margin 129
     - 256, margin 129
     - 0
   * - ``bits_compared``
     - ss_cold
     - schematic
     - at least 127
     - 256, margin 129
     - 256, margin 129
     - 0
   * - ``eye_height``
     - tt
     - schematic
     - at least 30 mV
     - 38.85 mV, margin 8.85 mV
     - 38.98 mV, margin 8.98 mV
     - +0.13 mV
   * - ``eye_height``
     - ss_hot
     - schematic
     - at least 30 mV
     - 33.62 mV, margin 3.62 mV
     - 33.91 mV, margin 3.91 mV
     - +0.29 mV
   * - ``eye_height``
     - ss_cold
     - schematic
     - at least 30 mV
     - 35.5 mV, margin 5.5 mV
     - 35.83 mV, margin 5.83 mV
     - +0.33 mV
   * - ``eye_height_stretch``
     - tt
     - schematic
     - at least 45 mV
     - **38.85 mV, margin -6.15 mV, stretch missed**
     - **38.98 mV, margin -6.02 mV, stretch missed**
     - +0.13 mV
   * - ``eye_height_stretch``
     - ss_hot
     - schematic
     - at least 45 mV
     - **33.62 mV, margin -11.38 mV, stretch missed**
     - **33.91 mV, margin -11.09 mV, stretch missed**
     - +0.29 mV
   * - ``eye_height_stretch``
     - ss_cold
     - schematic
     - at least 45 mV
     - **35.5 mV, margin -9.5 mV, stretch missed**
     - **35.83 mV, margin -9.17 mV, stretch missed**
     - +0.33 mV
   * - ``eye_width``
     - tt
     - schematic
     - at least 0.35 UI
     - 0.742 UI, margin 0.392 UI
     - 0.819 UI, margin 0.469 UI
     - +0.077 UI
   * - ``eye_width``
     - ss_hot
     - schematic
     - at least 0.35 UI
     - 0.759 UI, margin 0.409 UI
     - 0.763 UI, margin 0.413 UI
     - +0.004 UI
   * - ``eye_width``
     - ss_cold
     - schematic
     - at least 0.35 UI
     - 0.756 UI, margin 0.406 UI
     - 0.759 UI, margin 0.409 UI
     - +0.003 UI
   * - ``level_ratio``
     - tt
     - schematic
     - 0.9 to 1.1
     - 0.98, margin 0.08
     - 0.98, margin 0.08
     - 0
   * - ``level_ratio``
     - ss_hot
     - schematic
     - 0.9 to 1.1
     - 0.987, margin 0.087
     - 0.987, margin 0.087
     - 0
   * - ``level_ratio``
     - ss_cold
     - schematic
     - 0.9 to 1.1
     - 0.985, margin 0.085
     - 0.985, margin 0.085
     - 0
   * - ``energy``
     - tt
     - schematic
     - at most 1.6 pJ/bit, at tt
     - 0.424 pJ/bit, margin 1.176 pJ/bit
     - 0.428 pJ/bit, margin 1.172 pJ/bit
     - -0.004 pJ/bit
   * - ``energy``
     - ss_hot
     - schematic
     - at most 1.6 pJ/bit, at tt
     - 0.353 pJ/bit, not judged at ss_hot
     - 0.357 pJ/bit, not judged at ss_hot
     - figure +0.004 pJ/bit
   * - ``energy``
     - ss_cold
     - schematic
     - at most 1.6 pJ/bit, at tt
     - 0.35 pJ/bit, not judged at ss_cold
     - 0.354 pJ/bit, not judged at ss_cold
     - figure +0.004 pJ/bit
   * - ``energy_stretch``
     - tt
     - schematic
     - at most 0.8 pJ/bit, at tt
     - 0.424 pJ/bit, margin 0.376 pJ/bit
     - 0.428 pJ/bit, margin 0.372 pJ/bit
     - -0.004 pJ/bit
   * - ``energy_stretch``
     - ss_hot
     - schematic
     - at most 0.8 pJ/bit, at tt
     - 0.353 pJ/bit, not judged at ss_hot
     - 0.357 pJ/bit, not judged at ss_hot
     - figure +0.004 pJ/bit
   * - ``energy_stretch``
     - ss_cold
     - schematic
     - at most 0.8 pJ/bit, at tt
     - 0.35 pJ/bit, not judged at ss_cold
     - 0.354 pJ/bit, not judged at ss_cold
     - figure +0.004 pJ/bit
   * - ``agreement``
     - tt
     - model and schematic
     - at most 20 %
     - 13.3 %, margin 6.7 %
     - 17 %, margin 3 %
     - -3.7 %
   * - ``agreement``
     - ss_hot
     - model and schematic
     - at most 20 %
     - 7.3 %, margin 12.7 %
     - 6.4 %, margin 13.6 %
     - +0.9 %
   * - ``agreement``
     - ss_cold
     - model and schematic
     - at most 20 %
     - 8.9 %, margin 11.1 %
     - 7.4 %, margin 12.6 %
     - +1.5 %
   * - ``return_loss``
     - tt
     - schematic
     - at least 8 dB
     - 9.57 dB, margin 1.57 dB
     - 9.56 dB, margin 1.56 dB
     - -0.01 dB
   * - ``return_loss``
     - ss_hot
     - schematic
     - at least 8 dB
     - 8.76 dB, margin 0.76 dB
     - 8.76 dB, margin 0.76 dB
     - 0 dB
   * - ``return_loss``
     - ss_cold
     - schematic
     - at least 8 dB
     - 8.71 dB, margin 0.71 dB
     - 8.7 dB, margin 0.7 dB
     - -0.01 dB
   * - ``duty_residual``
     - tt
     - schematic
     - at most 2 ps
     - 0.4297 ps, margin 1.57 ps
     - 0.4694 ps, margin 1.531 ps
     - -0.0397 ps
   * - ``duty_residual``
     - ss_hot
     - schematic
     - at most 2 ps
     - 0.4906 ps, margin 1.509 ps
     - 0.5016 ps, margin 1.498 ps
     - -0.011 ps
   * - ``duty_residual``
     - ss_cold
     - schematic
     - at most 2 ps
     - 0.6047 ps, margin 1.395 ps
     - 0.5176 ps, margin 1.482 ps
     - +0.0871 ps
   * - ``margin_1e12``
     - tt
     - model
     - at least 10 mV
     - 23.68 mV, margin 13.68 mV
     - 26.08 mV, margin 16.08 mV
     - +2.4 mV
   * - ``margin_1e12``
     - ss_hot
     - model
     - at least 10 mV
     - 17.63 mV, margin 7.63 mV
     - 17.69 mV, margin 7.69 mV
     - +0.06 mV
   * - ``margin_1e12``
     - ss_cold
     - model
     - at least 10 mV
     - 19.55 mV, margin 9.55 mV
     - 19.55 mV, margin 9.55 mV
     - 0 mV
   * - ``model_bits``
     - tt
     - model
     - at least 100000
     - 100000, margin 0
     - 100000, margin 0
     - 0
   * - ``model_bits``
     - ss_hot
     - model
     - at least 100000
     - 100000, margin 0
     - 100000, margin 0
     - 0
   * - ``model_bits``
     - ss_cold
     - model
     - at least 100000
     - 100000, margin 0
     - 100000, margin 0
     - 0
   * - ``model_errors``
     - tt
     - model
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``model_errors``
     - ss_hot
     - model
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``model_errors``
     - ss_cold
     - model
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``ser16to4_setup``
     - tt
     - schematic
     - at least 30 ps
     - 39.05 ps, margin 9.05 ps
     - 39.06 ps, margin 9.06 ps
     - +0.01 ps
   * - ``ser16to4_setup``
     - ss_hot
     - schematic
     - at least 30 ps
     - 37.99 ps, margin 7.99 ps
     - **17.01 ps, margin -12.99 ps, missed**
     - -20.98 ps
   * - ``ser16to4_setup``
     - ss_cold
     - schematic
     - at least 30 ps
     - 38.86 ps, margin 8.86 ps
     - **26.77 ps, margin -3.23 ps, missed**
     - -12.09 ps
   * - ``ser16to4_hold``
     - tt
     - schematic
     - at least 30 ps
     - 41.17 ps, margin 11.17 ps
     - 38.16 ps, margin 8.16 ps
     - -3.01 ps
   * - ``ser16to4_hold``
     - ss_hot
     - schematic
     - at least 30 ps
     - 42.49 ps, margin 12.49 ps
     - 56.17 ps, margin 26.17 ps
     - +13.68 ps
   * - ``ser16to4_hold``
     - ss_cold
     - schematic
     - at least 30 ps
     - 40.77 ps, margin 10.77 ps
     - 54.04 ps, margin 24.04 ps
     - +13.27 ps
   * - ``retimer_delay_min``
     - tt
     - schematic
     - at least 15 ps
     - 21.55 ps, margin 6.55 ps
     - 22.54 ps, margin 7.54 ps
     - +0.99 ps
   * - ``retimer_delay_min``
     - ss_hot
     - schematic
     - at least 15 ps
     - 27.5 ps, margin 12.5 ps
     - 28.47 ps, margin 13.47 ps
     - +0.97 ps
   * - ``retimer_delay_min``
     - ss_cold
     - schematic
     - at least 15 ps
     - 25.21 ps, margin 10.21 ps
     - 26.31 ps, margin 11.31 ps
     - +1.1 ps
   * - ``retimer_delay_max``
     - tt
     - schematic
     - at most 35 ps
     - 24.05 ps, margin 10.95 ps
     - 26.36 ps, margin 8.64 ps
     - -2.31 ps
   * - ``retimer_delay_max``
     - ss_hot
     - schematic
     - at most 35 ps
     - 30.78 ps, margin 4.22 ps
     - 33.77 ps, margin 1.23 ps
     - -2.99 ps
   * - ``retimer_delay_max``
     - ss_cold
     - schematic
     - at most 35 ps
     - 28.16 ps, margin 6.84 ps
     - 31.14 ps, margin 3.86 ps
     - -2.98 ps
   * - ``serialiser_swing``
     - tt
     - schematic
     - at least 300 mV
     - 336.8 mV, margin 36.8 mV
     - 336.7 mV, margin 36.7 mV
     - -0.1 mV
   * - ``serialiser_swing``
     - ss_hot
     - schematic
     - at least 300 mV
     - 327.2 mV, margin 27.2 mV
     - 327 mV, margin 27 mV
     - -0.2 mV
   * - ``serialiser_swing``
     - ss_cold
     - schematic
     - at least 300 mV
     - 319.3 mV, margin 19.3 mV
     - 319.2 mV, margin 19.2 mV
     - -0.1 mV
   * - ``serialiser_edge``
     - tt
     - schematic
     - at most 15 ps
     - 9.793 ps, margin 5.207 ps
     - 9.896 ps, margin 5.104 ps
     - -0.103 ps
   * - ``serialiser_edge``
     - ss_hot
     - schematic
     - at most 15 ps
     - 11.74 ps, margin 3.26 ps
     - 11.92 ps, margin 3.08 ps
     - -0.18 ps
   * - ``serialiser_edge``
     - ss_cold
     - schematic
     - at most 15 ps
     - 10.73 ps, margin 4.27 ps
     - 10.85 ps, margin 4.15 ps
     - -0.12 ps
   * - ``driver_wrong_side``
     - tt
     - schematic
     - at most 5 %, at ss_hot and ss_cold
     - 0.944 %, not judged at tt
     - 0.944 %, not judged at tt
     - figure 0 %
   * - ``driver_wrong_side``
     - ss_hot
     - schematic
     - at most 5 %, at ss_hot and ss_cold
     - 2.5 %, margin 2.5 %
     - 2.5 %, margin 2.5 %
     - 0 %
   * - ``driver_wrong_side``
     - ss_cold
     - schematic
     - at most 5 %, at ss_hot and ss_cold
     - 0.631 %, margin 4.369 %
     - 0.631 %, margin 4.369 %
     - 0 %
   * - ``driver_code_error``
     - tt
     - schematic
     - at most 5 %
     - 1.52 %, margin 3.48 %
     - 1.52 %, margin 3.48 %
     - 0 %
   * - ``driver_code_error``
     - ss_hot
     - schematic
     - at most 5 %
     - 4 %, margin 1 %
     - 4 %, margin 1 %
     - 0 %
   * - ``driver_code_error``
     - ss_cold
     - schematic
     - at most 5 %
     - 3.22 %, margin 1.78 %
     - 3.22 %, margin 1.78 %
     - 0 %
   * - ``duty_code_step``
     - tt
     - schematic
     - 0.3 to 0.6 ps
     - 0.4004 ps, margin 0.1004 ps
     - 0.3965 ps, margin 0.0965 ps
     - -0.0039 ps
   * - ``duty_code_step``
     - ss_hot
     - schematic
     - 0.3 to 0.6 ps
     - 0.4075 ps, margin 0.1075 ps
     - 0.4113 ps, margin 0.1113 ps
     - +0.0038 ps
   * - ``duty_code_step``
     - ss_cold
     - schematic
     - 0.3 to 0.6 ps
     - 0.4106 ps, margin 0.1106 ps
     - 0.4153 ps, margin 0.1153 ps
     - +0.0047 ps
   * - ``duty_code_range``
     - tt
     - schematic
     - at least 9 ps
     - 11.9 ps, margin 2.9 ps
     - 11.8 ps, margin 2.8 ps
     - -0.1 ps
   * - ``duty_code_range``
     - ss_hot
     - schematic
     - at least 9 ps
     - 12.16 ps, margin 3.16 ps
     - 12.49 ps, margin 3.49 ps
     - +0.33 ps
   * - ``duty_code_range``
     - ss_cold
     - schematic
     - at least 9 ps
     - 12.53 ps, margin 3.53 ps
     - 13.06 ps, margin 4.06 ps
     - +0.53 ps
   * - ``duty_rise_shift``
     - tt
     - schematic
     - at most 1 ps
     - 0.04631 ps, margin 0.9537 ps
     - 0.0447 ps, margin 0.9553 ps
     - +0.00161 ps
   * - ``duty_rise_shift``
     - ss_hot
     - schematic
     - at most 1 ps
     - 0.06578 ps, margin 0.9342 ps
     - 0.05935 ps, margin 0.9406 ps
     - +0.00643 ps
   * - ``duty_rise_shift``
     - ss_cold
     - schematic
     - at most 1 ps
     - 0.07497 ps, margin 0.925 ps
     - 0.0706 ps, margin 0.9294 ps
     - +0.00437 ps
   * - ``clock_edge``
     - tt
     - schematic
     - at most 15 ps
     - 7.52 ps, margin 7.48 ps
     - 7.589 ps, margin 7.411 ps
     - -0.069 ps
   * - ``clock_edge``
     - ss_hot
     - schematic
     - at most 15 ps
     - 10.19 ps, margin 4.81 ps
     - 10.29 ps, margin 4.71 ps
     - -0.1 ps
   * - ``clock_edge``
     - ss_cold
     - schematic
     - at most 15 ps
     - 8.499 ps, margin 6.501 ps
     - 8.538 ps, margin 6.462 ps
     - -0.039 ps
   * - ``duty_error_at_zero``
     - tt
     - schematic
     - -1.55 to 1.55 ps
     - 0.5257 ps, margin 1.024 ps
     - 0.2652 ps, margin 1.285 ps
     - +0.2605 ps
   * - ``duty_error_at_zero``
     - ss_hot
     - schematic
     - -1.55 to 1.55 ps
     - -0.3474 ps, margin 1.203 ps
     - -0.631 ps, margin 0.919 ps
     - -0.2836 ps
   * - ``duty_error_at_zero``
     - ss_cold
     - schematic
     - -1.55 to 1.55 ps
     - 0.8989 ps, margin 0.6511 ps
     - 0.4807 ps, margin 1.069 ps
     - +0.4182 ps
   * - ``sensor_filter_tau``
     - tt
     - schematic
     - 13 to 27 ns
     - 19.16 ns, margin 6.16 ns
     - 19.17 ns, margin 6.17 ns
     - +0.01 ns
   * - ``sensor_filter_tau``
     - ss_hot
     - schematic
     - 13 to 27 ns
     - 23.16 ns, margin 3.84 ns
     - 23.18 ns, margin 3.82 ns
     - -0.02 ns
   * - ``sensor_filter_tau``
     - ss_cold
     - schematic
     - 13 to 27 ns
     - 23.16 ns, margin 3.84 ns
     - 23.17 ns, margin 3.83 ns
     - -0.01 ns
   * - ``sensor_filter_tau_short``
     - tt
     - schematic
     - at least 13 ns
     - 19.16 ns, margin 6.16 ns
     - 19.17 ns, margin 6.17 ns
     - +0.01 ns
   * - ``sensor_filter_tau_short``
     - ss_hot
     - schematic
     - at least 13 ns
     - 23.15 ns, margin 10.15 ns
     - 23.17 ns, margin 10.17 ns
     - +0.02 ns
   * - ``sensor_filter_tau_short``
     - ss_cold
     - schematic
     - at least 13 ns
     - 23.15 ns, margin 10.15 ns
     - 23.17 ns, margin 10.17 ns
     - +0.02 ns
   * - ``sensor_decision``
     - tt
     - schematic
     - at most 100 ns
     - 63 ns, margin 37 ns
     - 63.06 ns, margin 36.94 ns
     - -0.06 ns
   * - ``sensor_decision``
     - ss_hot
     - schematic
     - at most 100 ns
     - 76.16 ns, margin 23.84 ns
     - 76.23 ns, margin 23.77 ns
     - -0.07 ns
   * - ``sensor_decision``
     - ss_cold
     - schematic
     - at most 100 ns
     - 76.15 ns, margin 23.85 ns
     - 76.22 ns, margin 23.78 ns
     - -0.07 ns
   * - ``sensor_ripple``
     - tt
     - schematic
     - at most 0.25 ps
     - 0.1513 ps, margin 0.0987 ps
     - 0.1494 ps, margin 0.1006 ps
     - +0.0019 ps
   * - ``sensor_ripple``
     - ss_hot
     - schematic
     - at most 0.25 ps
     - 0.1194 ps, margin 0.1306 ps
     - 0.1169 ps, margin 0.1331 ps
     - +0.0025 ps
   * - ``sensor_ripple``
     - ss_cold
     - schematic
     - at most 0.25 ps
     - 0.1228 ps, margin 0.1272 ps
     - 0.1209 ps, margin 0.1291 ps
     - +0.0019 ps
   * - ``duty_chop_residual``
     - tt
     - schematic
     - at most 0.25 ps
     - 0.1961 ps, margin 0.0539 ps
     - 0.215 ps, margin 0.035 ps
     - -0.0189 ps
   * - ``duty_chop_residual``
     - ss_hot
     - schematic
     - at most 0.25 ps
     - **0.3591 ps, margin -0.1091 ps, missed**
     - **0.4406 ps, margin -0.1906 ps, missed**
     - -0.0815 ps
   * - ``duty_chop_residual``
     - ss_cold
     - schematic
     - at most 0.25 ps
     - **0.269 ps, margin -0.019 ps, missed**
     - **0.2894 ps, margin -0.0394 ps, missed**
     - -0.0204 ps
   * - ``duty_rise_skew``
     - tt
     - schematic
     - at most 0.7 ps
     - **2.516 ps, margin -1.816 ps, missed**
     - **2.712 ps, margin -2.012 ps, missed**
     - -0.196 ps
   * - ``duty_rise_skew``
     - ss_hot
     - schematic
     - at most 0.7 ps
     - **4.621 ps, margin -3.921 ps, missed**
     - **4.918 ps, margin -4.218 ps, missed**
     - -0.297 ps
   * - ``duty_rise_skew``
     - ss_cold
     - schematic
     - at most 0.7 ps
     - **3.623 ps, margin -2.923 ps, missed**
     - **3.708 ps, margin -3.008 ps, missed**
     - -0.085 ps
   * - ``duty_window_error``
     - tt
     - schematic
     - at most 2.7 ps
     - 2.429 ps, margin 0.271 ps
     - 2.16 ps, margin 0.54 ps
     - +0.269 ps
   * - ``duty_window_error``
     - ss_hot
     - schematic
     - at most 2.7 ps
     - **3.033 ps, margin -0.333 ps, missed**
     - **2.945 ps, margin -0.245 ps, missed**
     - +0.088 ps
   * - ``duty_window_error``
     - ss_cold
     - schematic
     - at most 2.7 ps
     - **2.89 ps, margin -0.19 ps, missed**
     - **2.979 ps, margin -0.279 ps, missed**
     - -0.089 ps
   * - ``training``
     - tt
     - model
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``training``
     - ss_hot
     - model
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``training``
     - ss_cold
     - model
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``ser16to4.capture_setup_ps``
     - tt
     - schematic
     - no limit
     - 27.6 ps
     - 30.52 ps
     - figure +2.92 ps
   * - ``ser16to4.capture_setup_ps``
     - ss_hot
     - schematic
     - no limit
     - 33.21 ps
     - 43.83 ps
     - figure +10.62 ps
   * - ``ser16to4.capture_setup_ps``
     - ss_cold
     - schematic
     - no limit
     - 30.88 ps
     - 40.11 ps
     - figure +9.23 ps
   * - ``ser16to4.capture_hold_ps``
     - tt
     - schematic
     - no limit
     - 44.36 ps
     - 40.33 ps
     - figure -4.03 ps
   * - ``ser16to4.capture_hold_ps``
     - ss_hot
     - schematic
     - no limit
     - 25.78 ps
     - 20.17 ps
     - figure -5.61 ps
   * - ``ser16to4.capture_hold_ps``
     - ss_cold
     - schematic
     - no limit
     - 30.15 ps
     - 29.85 ps
     - figure -0.3 ps
   * - ``ser16to4.clk_div_period_error_ps``
     - tt
     - schematic
     - no limit
     - 0.2361 ps
     - 0.2138 ps
     - figure -0.0223 ps
   * - ``ser16to4.clk_div_period_error_ps``
     - ss_hot
     - schematic
     - no limit
     - 0.1868 ps
     - 0.1745 ps
     - figure -0.0123 ps
   * - ``ser16to4.clk_div_period_error_ps``
     - ss_cold
     - schematic
     - no limit
     - 0.1873 ps
     - 0.1918 ps
     - figure +0.0045 ps
   * - ``ser16to4.clk_div_delay_ps``
     - tt
     - schematic
     - no limit
     - 38.31 ps
     - 42.17 ps
     - figure +3.86 ps
   * - ``ser16to4.clk_div_delay_ps``
     - ss_hot
     - schematic
     - no limit
     - 50.15 ps
     - 55.37 ps
     - figure +5.22 ps
   * - ``ser16to4.clk_div_delay_ps``
     - ss_cold
     - schematic
     - no limit
     - 46.28 ps
     - 51.19 ps
     - figure +4.91 ps
   * - ``ser16to4.window_margin_ps``
     - tt
     - schematic
     - no limit
     - 55.89 ps
     - 53.6 ps
     - figure -2.29 ps
   * - ``ser16to4.window_margin_ps``
     - ss_hot
     - schematic
     - no limit
     - 49.19 ps
     - 46.18 ps
     - figure -3.01 ps
   * - ``ser16to4.window_margin_ps``
     - ss_cold
     - schematic
     - no limit
     - 51.8 ps
     - 48.8 ps
     - figure -3 ps
   * - ``driver.output_cap_ff``
     - tt
     - schematic
     - at most 40 fF
     - 34.79 fF, margin 5.21 fF
     - 34.95 fF, margin 5.05 fF
     - -0.16 fF
   * - ``driver.output_cap_ff``
     - ss_hot
     - schematic
     - at most 40 fF
     - 32.01 fF, margin 7.99 fF
     - 32.16 fF, margin 7.84 fF
     - -0.15 fF
   * - ``driver.output_cap_ff``
     - ss_cold
     - schematic
     - at most 40 fF
     - 31.67 fF, margin 8.33 fF
     - 31.83 fF, margin 8.17 fF
     - -0.16 fF
   * - ``clk_buf.error_at_zero_ps``
     - tt
     - schematic
     - no limit
     - 0.5257 ps
     - 0.2652 ps
     - figure -0.2605 ps
   * - ``clk_buf.error_at_zero_ps``
     - ss_hot
     - schematic
     - no limit
     - -0.3474 ps
     - -0.631 ps
     - figure -0.2836 ps
   * - ``clk_buf.error_at_zero_ps``
     - ss_cold
     - schematic
     - no limit
     - 0.8989 ps
     - 0.4807 ps
     - figure -0.4182 ps
   * - ``duty.dcc_fail``
     - tt
     - schematic
     - no limit
     - 0
     - 0
     - figure 0
   * - ``duty.dcc_fail``
     - ss_hot
     - schematic
     - no limit
     - 0
     - 0
     - figure 0
   * - ``duty.dcc_fail``
     - ss_cold
     - schematic
     - no limit
     - 0
     - 0
     - figure 0
   * - ``model.margin_pattern_mv``
     - tt
     - model
     - no limit
     - 28.3 mV
     - 30.21 mV
     - figure +1.91 mV
   * - ``model.margin_pattern_mv``
     - ss_hot
     - model
     - no limit
     - 21.4 mV
     - 21.27 mV
     - figure -0.13 mV
   * - ``model.margin_pattern_mv``
     - ss_cold
     - model
     - no limit
     - 23.57 mV
     - 23.47 mV
     - figure -0.1 mV

The margin run takes benches ser16to4 and lane at ss_hot with wire load x3 (cwire 0.45 fF).

.. list-table:: Margin run with wire load x3
   :header-rows: 1

   * - Figure
     - Corner
     - Limit
     - Nominal wire load
     - Wire load x2
     - Wire load x3
     - Margin change from nominal
   * - ``prbs_typical``
     - ss_hot
     - at most 0, at tt
     - 0, not judged at ss_hot
     - 0, not judged at ss_hot
     - 0, not judged at ss_hot
     - figure 0
   * - ``prbs_corners``
     - ss_hot
     - at most 0
     - 0, margin 0
     - 0, margin 0
     - 0, margin 0
     - 0
   * - ``bits_compared``
     - ss_hot
     - at least 127
     - 256, margin 129
     - 256, margin 129
     - 256, margin 129
     - 0
   * - ``eye_height``
     - ss_hot
     - at least 30 mV
     - 33.62 mV, margin 3.62 mV
     - 33.91 mV, margin 3.91 mV
     - 34.24 mV, margin 4.24 mV
     - +0.62 mV
   * - ``eye_height_stretch``
     - ss_hot
     - at least 45 mV
     - **33.62 mV, margin -11.38 mV, stretch missed**
     - **33.91 mV, margin -11.09 mV, stretch missed**
     - **34.24 mV, margin -10.76 mV, stretch missed**
     - +0.62 mV
   * - ``eye_width``
     - ss_hot
     - at least 0.35 UI
     - 0.759 UI, margin 0.409 UI
     - 0.763 UI, margin 0.413 UI
     - 0.766 UI, margin 0.416 UI
     - +0.007 UI
   * - ``level_ratio``
     - ss_hot
     - 0.9 to 1.1
     - 0.987, margin 0.087
     - 0.987, margin 0.087
     - 0.987, margin 0.087
     - 0
   * - ``energy``
     - ss_hot
     - at most 1.6 pJ/bit, at tt
     - 0.353 pJ/bit, not judged at ss_hot
     - 0.357 pJ/bit, not judged at ss_hot
     - 0.361 pJ/bit, not judged at ss_hot
     - figure +0.008 pJ/bit
   * - ``energy_stretch``
     - ss_hot
     - at most 0.8 pJ/bit, at tt
     - 0.353 pJ/bit, not judged at ss_hot
     - 0.357 pJ/bit, not judged at ss_hot
     - 0.361 pJ/bit, not judged at ss_hot
     - figure +0.008 pJ/bit
   * - ``agreement``
     - ss_hot
     - at most 20 %
     - 7.3 %, margin 12.7 %
     - 6.4 %, margin 13.6 %
     - 4.8 %, margin 15.2 %
     - +2.5 %
   * - ``ser16to4_setup``
     - ss_hot
     - at least 30 ps
     - 37.99 ps, margin 7.99 ps
     - **17.01 ps, margin -12.99 ps, missed**
     - **-8.257 ps, margin -38.26 ps, missed**
     - -46.25 ps
   * - ``ser16to4_hold``
     - ss_hot
     - at least 30 ps
     - 42.49 ps, margin 12.49 ps
     - 56.17 ps, margin 26.17 ps
     - 42.95 ps, margin 12.95 ps
     - +0.46 ps
   * - ``retimer_delay_min``
     - ss_hot
     - at least 15 ps
     - 27.5 ps, margin 12.5 ps
     - 28.47 ps, margin 13.47 ps
     - 29.48 ps, margin 14.48 ps
     - +1.98 ps
   * - ``retimer_delay_max``
     - ss_hot
     - at most 35 ps
     - 30.78 ps, margin 4.22 ps
     - 33.77 ps, margin 1.23 ps
     - **83.8 ps, margin -48.8 ps, missed**
     - -53.02 ps
   * - ``ser16to4.capture_setup_ps``
     - ss_hot
     - no limit
     - 33.21 ps
     - 43.83 ps
     - 53.29 ps
     - figure +20.08 ps
   * - ``ser16to4.capture_hold_ps``
     - ss_hot
     - no limit
     - 25.78 ps
     - 20.17 ps
     - 14.73 ps
     - figure -11.05 ps
   * - ``ser16to4.clk_div_period_error_ps``
     - ss_hot
     - no limit
     - 0.1868 ps
     - 0.1745 ps
     - 0.1381 ps
     - figure -0.0487 ps
   * - ``ser16to4.clk_div_delay_ps``
     - ss_hot
     - no limit
     - 50.15 ps
     - 55.37 ps
     - 59.92 ps
     - figure +9.77 ps
   * - ``ser16to4.window_margin_ps``
     - ss_hot
     - no limit
     - 49.19 ps
     - 46.18 ps
     - -3.743 ps
     - figure -52.93 ps

With wire load x3 these limits are missed: ser16to4_setup at ss_hot, retimer_delay_max at ss_hot.

The 29 runs finished between 2026-12-21 21:57 UTC and 2026-12-21 22:09 UTC and took 98.6 CPU minutes by their own cpu_s figures. Every run passed. With wire load x2 the margin falls most in ser16to4_setup at ss_hot, by 20.98 ps or 263% of its nominal 7.99 ps. With wire load x2 these limits are missed: ser16to4_setup at ss_hot, ser16to4_setup at ss_cold, duty_chop_residual at ss_hot, duty_chop_residual at ss_cold, duty_rise_skew at tt, duty_rise_skew at ss_hot, duty_rise_skew at ss_cold, duty_window_error at ss_hot, duty_window_error at ss_cold.

.. list-table:: Runs with scaled wire loads
   :header-rows: 1

   * - Bench
     - Corner
     - Wire load
     - Status
     - Finished
     - CPU s
   * - ``lane``
     - tt
     - x2
     - passed
     - 2026-12-21 22:04 UTC
     - 662.2
   * - ``lane``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:04 UTC
     - 643.1
   * - ``lane``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:04 UTC
     - 661.7
   * - ``duty``
     - tt
     - x2
     - passed
     - 2026-12-21 21:57 UTC
     - 519.8
   * - ``duty``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 21:57 UTC
     - 519.6
   * - ``duty``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:03 UTC
     - 552.8
   * - ``model``
     - tt
     - x2
     - passed
     - 2026-12-21 21:59 UTC
     - 96.1
   * - ``model``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:00 UTC
     - 81.7
   * - ``model``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:03 UTC
     - 110.5
   * - ``ser16to4``
     - tt
     - x2
     - passed
     - 2026-12-21 22:06 UTC
     - 159.5
   * - ``ser16to4``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:06 UTC
     - 155.9
   * - ``ser16to4``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 177.6
   * - ``clk_buf``
     - tt
     - x2
     - passed
     - 2026-12-21 22:07 UTC
     - 121.8
   * - ``clk_buf``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:07 UTC
     - 111.6
   * - ``clk_buf``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:09 UTC
     - 133.4
   * - ``ser4to1``
     - tt
     - x2
     - passed
     - 2026-12-21 22:07 UTC
     - 81.8
   * - ``ser4to1``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:07 UTC
     - 70.6
   * - ``ser4to1``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 72.7
   * - ``duty_sensor``
     - tt
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 21.8
   * - ``duty_sensor``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 20.9
   * - ``duty_sensor``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 23.0
   * - ``driver``
     - tt
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 36.8
   * - ``driver``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 23.6
   * - ``driver``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 22.8
   * - ``return_loss``
     - tt
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 5.1
   * - ``return_loss``
     - ss_hot
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 3.0
   * - ``return_loss``
     - ss_cold
     - x2
     - passed
     - 2026-12-21 22:08 UTC
     - 3.2
   * - ``ser16to4``
     - ss_hot
     - x3
     - passed
     - 2026-12-21 22:08 UTC
     - 169.1
   * - ``lane``
     - ss_hot
     - x3
     - passed
     - 2026-12-21 22:04 UTC
     - 655.2

.. end of wire-loads

Crossed corners
---------------

The locked corners move supply, temperature and the passives together, the slow process with 0.665 V and resistors and capacitors 10% high, the fast process with 0.735 V and them 10% low. ``make crossed-corners`` runs the block benches at six corners that take these apart within the specification's ranges, listed below. The corners and the rows of the blocks, with the limits of the sign-off configuration, are held in ``crossed/pintrel_crossed.toml``, a configuration of its own outside ``signoff/``, so that CI does not run it while ``signoff sim`` reads it as it reads the sign-off configuration. The cwire of every corner is 0.15 fF.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Junction
     - rscale and cscale
   * - ss_cold_high_vdd
     - ss
     - 0.735 V
     - 0 C
     - 1.1
   * - ff_hot_low_vdd
     - ff
     - 0.665 V
     - 100 C
     - 0.9
   * - ss_cold_low_rc
     - ss
     - 0.665 V
     - 0 C
     - 0.9
   * - ss_hot_low_rc
     - ss
     - 0.665 V
     - 100 C
     - 0.9
   * - ff_cold_high_rc
     - ff
     - 0.735 V
     - 0 C
     - 1.1
   * - ff_hot_high_rc
     - ff
     - 0.735 V
     - 100 C
     - 1.1

The figures below come from ``signoff sim crossed/pintrel_crossed.toml`` on 2026-12-21 on the schematic netlists of the sign-off run of 21:49 UTC: benches ser16to4, ser4to1 and clk_buf over the six corners between 21:03 and 21:21 UTC, and benches duty, driver, return_loss and clk_buf again between 21:51 and 22:20 UTC. The level deck of bench driver lost its operating point at ss_cold_high_vdd and ff_cold_high_rc in that run, and the driver figures of those two corners come from the run of 22:24 UTC, in which the deck ran once more with 1e8 ohm shunts (failures notes, Driver and bias). The driver's output capacitance and unit current are block figures without a row, given against the plan's budget. A figure in bold misses its limit.

.. list-table:: Rows at the crossed corners, schematic
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
     - ff_hot_high_rc
   * - ``ser16to4_setup``
     - at least 30 ps
     - 39.07
     - 38.87
     - 38.86
     - 37.99
     - 39.13
     - 38.96
   * - ``ser16to4_hold``
     - at least 30 ps
     - 42.74
     - 40.63
     - 40.77
     - 42.5
     - 33.27
     - 37.58
   * - ``retimer_delay_min``
     - at least 15 ps
     - 22.92
     - 21.27
     - 25.21
     - 27.5
     - 17.98
     - 19.73
   * - ``retimer_delay_max``
     - at most 35 ps
     - 25.79
     - 24
     - 28.16
     - 30.78
     - 20.36
     - 22.56
   * - ``serialiser_swing``
     - at least 300 mV
     - 350.5
     - 328.5
     - 322.1
     - 320.7
     - 344.9
     - 349.2
   * - ``serialiser_edge``
     - at most 15 ps
     - 10.46
     - 9.608
     - 10.05
     - 11.02
     - 10.82
     - 11.38
   * - ``driver_wrong_side``
     - at most 5 %
     - 1.709
     - 1.335
     - 0.6
     - 2.411
     - 0.249
     - 2.232
   * - ``driver_code_error``
     - at most 5 %
     - 2.15
     - 2.88
     - 2.49
     - 3.22
     - 0.71
     - 2.04
   * - ``return_loss``
     - at least 8 dB
     - 8.77
     - 10.13
     - 10.53
     - 10.53
     - 8.54
     - 8.28
   * - ``duty_code_step``
     - 0.3 to 0.6 ps
     - 0.3844
     - 0.4267
     - 0.4105
     - 0.4075
     - 0.4199
     - 0.4171
   * - ``duty_code_range``
     - at least 9 ps
     - 11.29
     - 12.56
     - 12.53
     - 12.16
     - 13.04
     - 12.41
   * - ``duty_rise_shift``
     - at most 1 ps
     - 0.05861
     - 0.04642
     - 0.07497
     - 0.06578
     - 0.005989
     - 0.01743
   * - ``clock_edge``
     - at most 15 ps
     - 7.927
     - 7.833
     - 8.499
     - 10.19
     - 6.291
     - 7.34
   * - ``duty_residual``
     - at most 2 ps
     - 0.522
     - 0.6014
     - 0.6048
     - 0.4906
     - 0.4811
     - 0.5154
   * - ``duty_chop_residual``
     - at most 0.25 ps
     - 0.2403
     - 0.2128
     - **0.2912**
     - **0.3727**
     - 0.1789
     - 0.197
   * - ``duty_rise_skew``
     - at most 0.7 ps
     - **2.468**
     - **2.772**
     - **3.623**
     - **4.621**
     - **1.908**
     - **2.086**
   * - ``duty_window_error``
     - at most 2.7 ps
     - 1.901
     - 2.095
     - **2.89**
     - **3.033**
     - 1.731
     - 1.67
   * - ``driver.output_cap_ff`` (plan budget)
     - at most 40 fF
     - 33.41
     - 37.33
     - 30.14
     - 30.26
     - **41.72**
     - **48.41**
   * - ``driver.unit_ua`` (plan's unit)
     - 250 uA
     - 228.1
     - 236.6
     - 198.1
     - 191.7
     - 236.8
     - 250.9
   * - ``duty_error_at_zero``
     - -1.55 to 1.55 ps
     - -0.1652
     - 0.8697
     - 0.8989
     - -0.3473
     - 0.2658
     - 0.177

Every row of the sign-off configuration that these benches feed is met at the six corners except the three duty rows that are also missed at the locked corners (duty_chop_residual, duty_rise_skew and duty_window_error, rows of the pending list). The swing loop in the bias holds the serialiser swing at ss_cold_low_rc and ss_hot_low_rc, where the first crossed run, with a fixed bias, gave 285.6 and 271.1 mV. The driver's rvt switch slices keep the return loss at ss_cold_high_vdd, ff_cold_high_rc and ff_hot_high_rc above 8 dB, where the earlier driver gave 7.99, 7.59 and 7.69 dB. clk_buf holds no resistor or capacitor, so it gives the same figures at ss_hot_low_rc as at ss_hot and keeps its error at code 0 within -0.35 to +0.90 ps, and bench duty settles every phase without dcc_fail. With the earlier clk_buf, ss_hot_low_rc left 9.869 ps with four phases in dcc_fail. The driver's output is 41.72 and 48.41 fF a side at ff_cold_high_rc and ff_hot_high_rc, past the plan's 40 fF (pending row crossed_driver_output_cap), where the return loss is still 8.54 and 8.28 dB.

The swing loop holds the drop of a replica of one serialiser side at 0.484 vdd. Hand decks of the bias and the three serialisers held in one window (2026-12-21 between 19:24 and 19:44 UTC, schematic, on the present bias), with the loop opened at the replica tail's gate in an ac analysis, give a loop gain at dc of 49.7 dB at tt and 30.3 dB at ss_hot with phase margins of 81 and 91 degrees, and at least 63 degrees at every corner where the gain exceeds one. At ss_hot_low_rc the tails run in triode near 0.08 V, vbs sits at 0.59 V near the top of the output stage, and the loop gain at dc falls to -9.4 dB, so the swing there is the most that the tails give rather than the loop's target. Threshold mismatch in the bias (34 mV over the square root of the fin count on each device, shifts added in quadrature) moves the swing by 26.1 mV rms at tt and 13.5 mV rms at ss_hot, mostly through the replica tail, against 33.5 and 13.2 mV with the fixed bias. The bias draws 151 uA from vdd at tt besides the 50 uA reference, against 39 uA before, most of it in the replica (86 uA).

Two faults found at the crossed corners were mended and are described in the failures notes. The code step of clk_buf was 0.6185 ps at ff_cold_high_rc with an earlier reset resistor of 3100 ohm, and the longest retimer delay read 35.19 ps at ss_cold_high_vdd from a retiming next to the bench's polarity switch.

Changes from the published design
---------------------------------

The published design is that of Mandich and Sinsky, Electrical duobinary signaling for backplane transmission at 25 Gbits/s and beyond (EE Times). In its part on generating duobinary, binary data pass a digital precoder and a low-pass filter whose ideal response is the delay-and-add filter 1 + z^-1, with a null at half the bit rate. The backplane's own roll-off, augmented by a minimal amount of pre-emphasis, acts as that filter, so the channel becomes part of the transmitter. A receiver folds the two outer levels onto one another, and the article does this digitally with two threshold circuits and logic gates.

In its part on the demonstration, 25 Gb/s duobinary was sent through a backplane system designed for 10 Gb/s NRZ. The low-pass response was formed by a pre-emphasis filter together with that backplane, and high-speed logic at its output converted the three levels back to 25 Gb/s NRZ. The system had overall trace lengths of 14 to 24 inches and consisted of two child boards, two high-performance connectors and a backplane of medium grade FR4, with a clean response below 12.5 GHz. In its closing part the article looks ahead to 40 Gb/s, which it says indium phosphide technology makes possible for duobinary today, with the connectors and launch structures as the limit.

The article gives no number of taps, coefficients or adaptation for its pre-emphasis filter, no loss figure for its backplane, and no circuit technology, supply, serialisation scheme or power for its 25 Gb/s transmitter and receiver. Indium phosphide is named only for 40 Gb/s.

Pintrel keeps the precoder, the shaping by the channel to 1 + z^-1 and the two-threshold decode. The table lists what moved.

.. list-table::
   :header-rows: 1

   * - Item
     - Published design
     - Pintrel
     - Reason
   * - shaping filter
     - pre-emphasis filter ahead of the backplane, taps not stated
     - three-tap FFE (pre, main and post) summed in the CML current-mode driver with 50 ohm loads, fed by CMOS, 32 binary-weighted units in all
     - The taps share the driver's output node, so no filter stage stands between the serialisers and the pad. The 32-unit cap holds the driver's headroom at 0.665 V, where a larger current turns on the off switch.
   * - setting the taps
     - not stated
     - the logic's tap search on far-end error counts returned through FE_ANSWER, starting from the least-squares taps of the typical unit pulse
     - An ASIC lane must set its own shaping for the channel it meets, and counts taken with the thresholds moved into the eye rank settings by the margin that a receiver sees.
   * - rate
     - 25 Gb/s demonstrated, 40 Gb/s foreseen
     - 25 Gb/s, one lane
     - The specification sets 25 Gb/s.
   * - serialisation and clocks
     - not stated
     - quarter rate from four 6.25 GHz phases, a CMOS 16:4 stage and three CML 4:1 serialisers whose 40 ps windows are made from two adjacent phases
     - A full-rate 25 GHz clock is not practical in ASAP7 at 0.7 V, and the specification sets quarter-rate clocking.
   * - duty correction
     - none
     - a 6-bit duty code on the falling edge of each phase, a chopped duty sensor and a duty loop in the logic
     - Each serialiser window is closed by a falling edge, so a phase's duty error moves the width of the windows that it closes.
   * - precoder
     - digital precoder ahead of the filter
     - p[n] = p[n-1] XNOR d[n] in the SystemVerilog logic on the 32-bit word at 781.25 MHz
     - The precoder runs in the logic ahead of the serialisation, where it costs no analog circuit.
   * - channel
     - a backplane system of 14 to 24 inches with two child boards and two connectors, designed for 10 Gb/s NRZ
     - the project's own model of 14 inches of 100 ohm coupled stripline with two connectors, 16.01 dB of loss at 12.5 GHz pad to pad, and 150 fF pads at both ends
     - The specification sets a 16 dB channel of the project's own. 14 inches is the short end of the published lengths and keeps the transistor simulation of the channel's delay affordable.
   * - decoder
     - two threshold circuits and logic gates after the backplane
     - no receiver. The benches decode with two thresholds midway between the mean levels, and the far-end counts move them by fe_offset into the eye.
     - A matching receiver follows later.
   * - technology
     - not stated for 25 Gb/s
     - ASAP7 FinFETs at 0.7 V, schematic netlists only
     - The specification sets the process.
