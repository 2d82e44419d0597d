# ocatten design failures

Each failure met while building the channel is kept here with its cause and fix.

## 1 Bits sized alone into 50 Ohm tilt in the chain

Solved one at a time into 50 Ohm, every section met its weight within 0.01 dB, but the cascade of all six gave an RMS amplitude error of 0.72 dB. The reference state carries the junction and off-arm capacitance of every switch (about 1 pF along the chain), so its loss rises from 2.0 dB at 1 GHz to 3.9 dB at 4 GHz while the engaged states stay nearly resistive, and every bit reads low at 4 GHz. The sizer now refines all sections together in the chain, into the driver's input impedance and over the Ron spread of the corners, and the coils and phase capacitors take up the tilt as well as the phase.

## 2 The 1 dB and 2 dB sections took each other's gate drive

The first states run at tt showed the 1 dB bit attenuating 2 dB and the 2 dB bit 1 dB. In att_chain the T sections were wired by their place in the signal order instead of by their bit number, so att_t2 took gs1 and gp1. Each section now takes the drive of its own bit (bit 0 is 0.5 dB, bit 5 is 16 dB).

## 3 Driver input match with current reuse

Feeding the input to the PMOS load through a capacitor added about 1 dB of gain, but the kit's gate overlap (about 0.45 fF/um of gate-drain capacitance) made the Miller input about 1.4 pF. S11 at 4 GHz was -3.4 dB and mu fell below 1 above 2.5 GHz. The load gate now sits on a filtered bias only, and a few ohms of rppd in series with the output hold mu above 1.

## 4 Bias start-up injected into the wrong node

The first start-up device pulled current into the NMOS gate of the reference and took 100 ns to bring the driver to 90% of its current. It now pulls the PMOS mirror gate (vbp) down through a level-sensed kick that follows the enable, which also re-arms after a 10 ns power-down pulse.

## 5 A second analysis after d_cosim

The first wake and function decks ran a .sp of the reference state before the transient. Icarus under d_cosim can serve only one analysis in a run ("This VVP simulation has already run"), so the transient ran with the sequencer disconnected. The settled gain is now checked against a copy of the channel held in the reference state by static sources inside the same transient.

## 6 Deck traps met on the way

The S-parameter writer needs a base impedance vector (let Rbase = 50) in the current plot, and the loop counters of the states and mc_bits decks were lost once an sp plot became current. The counters now live in the const plot, and Rbase is set after every sp analysis. In mc_bits a single-frequency S-parameter is a scalar and cannot be indexed.

## 7 A second-order loop in the new bias

The first Vgs over R reference oscillated at a few MHz, with the driver current wandering by 10 % and a restart time of 565 ns at tt. The driver's load-gate capacitance (about 2.5 pF plus the 1.2 pF filter) sat on vbp behind only about 700 Ohm and formed a second slow pole. A 3.5 kOhm rhigh now isolates it from the loop, and a Miller capacitor sets the loop's dominant pole.

## 8 A DC path through a coupled feedback resistor

An AC-coupled Rf with a separate 7.9 kOhm DC path from drain to gate set the gate through the 15 pF input capacitor with a time constant near 100 ns, and start-up took 181 ns. Rf is DC coupled again, and the level-shift current of the load copy passes through Rf itself.

## 9 Amplitude against phase in the small T bits

With phase capacitors on the 2 and 4 dB bits only, a heavier phase weight in the refinement brought the RMS phase at ss_cold from 5.06 to 4.2 deg but raised the RMS amplitude at ss_hot from 0.45 to 0.55 dB. The 0.5 and 1 dB bits had no element to take their own frequency tilt, so the sizer bent their weights instead. A phase capacitor on each T bit, and the passive corners of the PDK in the sizer's model, met both rows at every corner.

## 10 The wake bench's power-down pulse was never checked

The wake deck said that en returned one clock after bias_en had fallen, but it measured the edges of bias_en and used neither. Once the measurement required bias_en to fall before the last enable, the tt run showed that bias_en falls at 1055 ns, 15 ns after en returns at the pin, because the synchroniser sees the edge two clocks late and HOLD runs on meanwhile. The pulse is still the one-clock drop of bias_en that the case asks for (10 ns at tt). The deck now writes both edges, and the measurement gives no figure unless bias_en fell after the second window and rose again after the last enable.

## 11 The input coil alone did not match the driver

A 1.4 nH series coil ahead of the old driver gave only -9.8 dB of input match, because at 1 GHz the input resistance (88 to 106 Ohm) is set by Rf and gm, not by the input capacitance. Rf was lowered to about 240 Ohm, which puts the input resistance near 62 Ohm at tt and under 80 Ohm at the low-current corner, and the coil became 1.3 nH.

## 12 The driver's input resistance follows the rppd corner twice

The Vgs over R bias lowers the driver current with a high sheet while the same sheet raises Rf, so both move the input resistance the same way. The worst match moved to ff, 1.08 V, 85 C with worst-case passives (11.2 mA, -12.9 dB). Rf was centred for the whole spread, since no choice of rppd or rhigh cancels it.

## 13 The driver's load left saturation at the slow hot crossing

At ss, 1.08 V, 85 C with best-case passives the driver draws 18 mA, and the PMOS load had 0.46 V across it against a Vdsat of 0.47 V, which cost about 1 dB. The level-shift current through Rf was raised (XMSH 24 to 36 um), which lowers the drain.

## 14 The bias loop lost its gain at slow, cold, best-case passives

At the driver's current density XMN1 and XMN2 needed 0.83 to 0.90 V of Vgs at 1.08 V and -40 C, which left the PMOS mirror branches in triode and the loop gain under 0 dB. Both now run at a quarter of the driver's density (4 and 8 um), and the loop gain is 25 dB there.

## 15 The bias loop had a negative phase margin at the fast cold crossing

The feedforward through the Miller capacitor XCC held the loop gain near 0 dB up to about 600 MHz, as the review feared. The phase margin was -35 deg at ff, 1.32 V, -40 C with worst-case passives, and 21 deg at tt. About 3.2 kOhm of rppd in series with XCC moves the zero into the left half plane and gives at least 70 deg at every corner and crossing.

## 16 A loop probe at the replica gate read the wrong sign

With the Tian probe at the gate of XMN1, the part of the circuit left open still held the positive loop through XMP1, which is unstable on its own, and the return ratio read 13 dB at 180 deg. The probe now cuts the loop at compare, where the main loop and the positive loop both pass.

## 17 The drawn switch doubled the off capacitance

The generator's default drain and source vias run Metal2 along every finger, and with Metal3 straps along the fingers as well the drawn 240 um switch had 69 to 111 fF from drain to source. Vias only at each strip's own end, with the straps on Metal3 off the device, bring it to 36 fF, which still doubles the model's Coff (0.373 against 0.183 fF/um at tt), because the strips sit 0.25 um apart. The kit bench now takes its figures from the extracted switch, and the core's switches are drawn the same way.

## 18 Switch straps shorted to the gate

The generator joins the gates on Metal2 pads and bars, so Metal2 straps for drain and source touched them and LVS found drain and source on the gate net. The straps moved to Metal3.

## 19 The 16 dB section's head shares pointed the other way

The plan expected the 16 dB series arm to need three series strips to balance its heads against the shunt arms. With the wider drawn Coff and the coil's fixed resistance, the section moved -0.19 dB between the bcs and wcs sheet even with no heads at all, so the balance came from series strips in the shunt arms instead. The sizer now searches the strip counts of every arm for the smallest sheet shift.

## 20 The 16 dB bit read light in the chain

The first resized chain left the 16 dB bit 0.15 to 0.38 dB light at 2.4 GHz at every corner. Two causes add. The reference state carries about 1.2 pF along the line, and the engaged 16 dB bit splits it into two halves that lose less than the whole line, so the bit reads light. Its 4.5 nH coil, solved against the doubled Coff, also bent its weight as the square of frequency, and the least-squares refinement left 2.4 GHz at the bottom of that curve. Narrow shunt switches (possible once Ron is held), a 120 um bypass switch in place of 240 um with a 2.93 nH coil, and a heavier weight on the single bits brought the bit to -0.19 to +0.12 dB over every corner and crossing.

## 21 No resistor values cancel Ron's spread

With every section near matched, the sizer predicted 0.56 and 0.53 dB of RMS amplitude error with Ron at 0.7 and 1.5 times typical, and 0.58 dB at ff, 1.32 V, -40 C with best-case passives. A higher Ron lowers the step through the engaged shunt arm and through the reference series switch alike. The gate drivers' high level now comes from a replica loop that holds Ron at 1100 Ohm um on the typical sheet and makes it follow an rppd strip, so the Ron spread left is the loop's own error.

## 22 Holding Ron raised the chain's loss

At 1100 Ohm um with the old switch widths the chain lost 5.9 dB at 4 GHz in 50 Ohm, through about 0.5 pF of off shunt switches on the line. Narrow shunt switches brought it to 4.6 dB, and the bypass switches were cut to three quarters of their width. Widening the shunt switches again to lower their sensitivity to Ron raised both the RMS amplitude error (0.54 dB) and the loss, so they were kept narrow.

## 23 The Ron loop's gain, offset and start

The loop compares a replica switch with an rppd strip near ground and sets vgh, the gate drivers' high level. Three cuts were recorded, each run at the five corners and seven crossings with `signoff sim` of ron_loop and ron_start.

- First cut, a two-stage amplifier with a 10 um replica at about 8 mV: Ron error +7 to +27 %, loop gain 3.6 to 28 dB, start 123 to 255 ns. A change of vgh reached the input attenuated about 36 times, and the output stage's Vds against its mirror load gave about 1 mV of offset.
- Second cut: one 2.5 um replica finger under a string of four strips, so one current sets both and the mirror ratio drops out, a cascode on the second stage that removed the offset, a PMOS follower with a pass device, and an rppd level shift that lifts the replica gate by about 0.6 times its Vds, which cancels the triode Ron's rise with Vds (2 to 11 % at 20 to 45 mV). Ron error -1.37 to +1.62 %, loop gain 35 to 51 dB, phase margin 54 to 79 deg, start 44 to 128 ns. The start undershoots, because the first stage winds down while the follower is still slewing, and recovery is slow where the crossover is 3 to 5 MHz.
- Third cut: a class-AB pull-down on the replica gate and a smaller Miller capacitor. Ron error within 1.68 %, phase margin at least 50 deg, start 58 to 109 ns. ff_hot (109.2 ns) and the ff, 1.32 V, -40 C, wcs crossing (108.7 ns) still miss 100 ns, and a larger pull-down device slammed the replica gate to 0.70 V at start and made the cold corners worse.

The start row stayed open with its best figure until the fourth cut of item 28 met it.

## 24 Merging the extracted switch fingers changed the phase

Magic's netlist of the core holds every switch finger as its own device (356 devices for 14 switches), which made the transient benches several times slower than on the schematic. A netlist with each switch's fingers merged into one device, junction areas and perimeters summed and every extracted capacitor kept, gave an RMS phase error of 5.19 deg at tt against 2.49 deg for the finger-by-finger netlist, because the kit's model gives a multi-finger device less gate capacitance than the same fingers apart. One wide finger a switch was worse (0.86 dB RMS amplitude). The sections are sized against the finger-by-finger switch, so neither netlist was used. The first 139 ns of a wake run took 8.4 minutes on the extracted core against 1.6 on the schematic, so a whole run would take about an hour. The wake, function, power, P1dB and mismatch rows therefore run on the schematic, as the specification states for the wake, power and mismatch rows, and the rows that it states on the extracted core run in a configuration of their own.

## 25 Driver gain at 4 GHz

The driver's budget is 11 dB at 4 GHz at tt and 9.5 dB at the worst corner. Three attempts were recorded.

- First cut, unmatched (S11 about -6.5 dB): 7.8 to 8.9 dB over the four corners.
- Matched with the 1.3 nH input coil and Rf of 240 Ohm, after some 60 variants of Rf, the NMOS width and length (0.13 to 0.18 um), the PMOS load, the level-shift device, Cin, the coil and the series output resistor: 8.2 dB at tt and 6.7 dB at the worst crossing (ss, 1.08 V, 85 C, bcs). Rf of 4 um by 4.0 um gave 8.8 to 8.9 dB at tt, but the input match fell to -10.6 dB. With the match held, the gain is about gm RL less RL over 50 Ohm, and 11 dB needs about 0.13 to 0.14 S, which 16 mA does not give.
- A larger input coil (1.7 and 2.1 nH) raised the channel's gain at 4 GHz at the slow hot crossing from 1.95 to 2.27 and 2.41 dB, but the driver's own match fell to -11.0 and -8.8 dB at the bcs corners, so 1.3 nH was kept.

The driver's gain stays an unmet target.

## 26 Drawing the section chain

The first layout script placed nothing, because helper procedures named switch and grid replaced Tcl's and Magic's own commands, and the generators use them. Gate lines that crossed the switches' guard rings on Metal1 shorted every gate to vss, so the gates now leave on the generator's Metal2 gate bar. Magic cannot stack two via types in one box, so every via stack steps 0.7 um per level. Placeholder zeros stretched the switch buses to the cell's origin and shorted n8, n16 and vss. Guard rings around the rppd strips added about 0.8 fF a head, which cost 0.3 dB of loss at ss_hot, so only the switches and rhigh keep them.

## 27 The Ron loop's mismatch moves every bit together

In 50 mismatch samples of the whole channel (run C1, the first clean-clone CI run, at commit ec07f04) the bit errors moved together, every bit heavy or light in proportion to its weight. The 16 dB bit's error had a sigma of 0.164 dB against 0.017 dB from its resistors, and the largest bit error was 0.406 dB at ss_cold and 0.511 dB at ss_cold_bcs, over the 0.3 dB limit. A mismatch run of the loop alone (30 seeds at ss_cold_bcs) put its Ron sigma at 10.7 %. The amplifier compares the replica's drain with half the bridge voltage, so its offset (about 0.94 mV, mostly the weak-inversion loads) counts twice against 26 mV of replica Vds. The kit also gives every MOS instance a fixed length draw (about 1.5 % on 0.13 um) that a larger ng does not average, and the 1 um divider strips add about 1.5 %. Three versions were recorded.

- The loop as drawn up (item 23): 10.7 % Ron sigma, every other figure met.
- Eight separate replica fingers, a bridge of eight wider strips and a 66-unit mirror that keeps the replica's Vds: 7.1 %, but the start grew to 116 to 200 ns and the loop drew up to 1.04 mA.
- That and a pair, loads and second stage of twice to four times the area: 3.3 %, but the phase margin fell to 10 to 50 deg and the start to 250 to 500 ns.

The first was kept at the time, and the fourth cut below replaced it.

## 28 The Ron loop's fourth cut

The bridge was rebuilt so that the amplifier's offset counts once. One PMOS output feeds two rppd chains from one node, 2 units to the replica and 16 units to a string of 32 section strips. Once the loop has made the two leg voltages equal, both feed chains carry the same voltage, so the current split is their 1:8 ratio and neither a divider nor a mirror enters Ron. The replica is four separate fingers (two stacks of two), so each finger's length draw averages, and it runs at 34 to 55 mV of Vds. The first-stage loads sit on about 60 mV of rppd, which cuts their gm against that of the 80 um pair. With the Miller capacitor at 12.25 um square and a 100 um nulling strip, the loop holds 51 to 78 deg of margin and starts in 54 to 95 ns at every corner and crossing, which also meets the start row missed in item 23. Its own mismatch gives 2.10 % Ron sigma over 30 seeds at ss_cold_bcs (1.96 % over 120), of which the loads give 1.33 %, the replica 1.30 % and the pair 0.82 %. The loop draws 243 uA at tt and up to 333 uA at the fast corners. Five versions were tried on the way, all at ss_cold_bcs with 30 seeds.

- Two legs with two parallel replica fingers, an 80u/4u pair and loads on 0.1 V: 2.12 %, but 7 deg of phase margin.
- The same with 8u/2u loads: 2.59 %, a 138 ns start, and 24 dB of loop gain at ff_hot with the pair in triode.
- An 80u/2u pair with 40u/2u loads on 60 mV: 2.21 %, starts of 103 to 136 ns.
- The stacked replica with 40u/2u loads: about 1.6 %, starts up to 116 ns.
- The final compensation with 40u/2u loads: 41.8 deg at ff_cold_bcs, and 101 and 106 ns starts.

## 29 The extracted core was too slow for the channel's transients

Item 24 left the wake, function, power, P1dB and mismatch rows on the schematic, because the finger-by-finger netlist took about an hour a wake run. The merge of item 24 had joined the fingers into one multi-finger device, and the kit's model then changes the device. Joining identical fingers into one instance with m fingers is exact instead, because the kit's MOS subcircuit hands m to its PSP instance as a multiplier (layout/merge_fingers.py, with a test that compares m=3 with three fingers, one of them drawn drain for source). The 356 fingers become 27 instances, and the states bench at tt gives the same figures to every printed digit (RMS phase 2.487 deg, RMS amplitude 0.26417 dB) in 35 s against 80 s. A wake run still took 27.5 minutes at tt against 12.8 on the schematic, because the extracted nodes make the matrix about eleven times slower to factor in ngspice's default solver (79 s against 7 s for the first 150 ns). KLU factors it in 7 s, and the whole 150 ns took 101 s against 207 s. signoff/ocatten.toml now runs every row on the merged extracted core with KLU.

## 30 The 16 dB bit follows the rppd sheet

With no mismatch the extracted 16 dB bit read 0.18 dB light at ss_cold and 0.02 dB light at ss_cold_bcs (mc_bits, `signoff sim` at each corner), so its weight moves 0.16 dB between the sheets where the sizer predicts 0.002 dB. The schematic shows the same shift (+0.06 and +0.20 dB). The cause first given here, the bypass switch's held Ron following the rppd strip, was wrong (item 36), and the shift stays in the sheet-rule row. Both arms of the section were trimmed for a weight 0.1 dB heavier (shunt strips 2.58 to 2.565 um, series strips 1.87 to 1.895 um), which centred the bit at -0.07 and +0.08 dB at the two corners.

## 31 CI went past half an hour

With every row on the extracted core and the fourth-cut loop, the clean-clone CI run took 30.5 minutes (run C3). Each wake run took about 16.5 minutes and each function run 10.5, and two function runs could only start once the wake runs had ended. At reltol 1e-3 in place of the configuration's 1e-4, the wake and function benches at tt ran in 475 and 293 s against 993 and 633 s, with wake_ns 133.70 against 133.7 ns and code_err_db 0.14155 against 0.1414 dB, so those two benches set reltol 1e-3 for their transient. Over the five corners the next clean-clone run (run C4) gave wake_ns within 0.1 ns and code_err_db within 0.016 dB of run C3, and took 18.7 minutes. The power bench keeps 1e-4, because its power-down current at ff_hot read 5.78 uA at 1e-3 against 6.40 uA, and the P1dB bench too, whose figure moved 0.08 dB.

## 32 The model's reference path left the phase behind

A plain low-pass and all-pass pair for the reference path left 9 to 12 deg of phase residual against the transistors at tt, and a biquad alone for each bit moved the model's RMS phase by 0.3 deg. The reference path became a coupling high-pass, a second-order low-pass with one zero and a first-order all-pass, and each bit a biquad followed by a first-order shelf, fitted over all 16 grid frequencies. The model then agrees with the transistors within 0.007 dB of reference gain and 0.09 deg of RMS phase at every corner (model bench, `signoff sim` at each corner).

## 33 The stock clock tree buffered the ungated clock

With its default settings the flow's clock tree synthesis gave the ungated clock nine buffers for its three sinks (the clock gate and the two en synchroniser flops), and every one of them would toggle through power-down. The tree is now built on the gated clock alone, so clk drives its three sinks directly and only three buffers sit behind the clock gate. The 6.5 fF of routed wire on clk is charged by whatever drives the clk pin, not from vdd, and is about 0.86 uA at 1.32 V and 100 MHz.

## 34 The model's ideal ports broke the states measurement

The model's S11 and S22 are exactly zero, so the states measurement rejected its output at -inf dB. The model bench repeats the RMS definition from the states measurement's own band and interpolation helpers, and fails unless that gives the states measurement's figures on the transistor run.

## 35 The model bench refused a recovered operating point

In the clean-clone run C5 the swapped-coil fault was not counted as caught, because at ss_cold_bcs one of the 64 operating points of the model bench's transistor states run failed gmin and source stepping and was found by ngspice's transient fallback, and the bench took that warning for an error. The same fallback serves the states and mc_bits benches, whose decks hold no latch either. The bench now accepts a failed source stepping only when ngspice reports the transient operating point finished successfully right after, and prints how many points came that way. With the patch applied, the bench at ss_cold_bcs then gave 15.1 deg of model RMS phase with one such point.

## 36 The 16 dB bit's sheet shift comes from its terminations

Run A1 split the 16 dB bit's shift on the schematic with no mismatch at 2.4 GHz (mc_bits and copies of the section, `signoff sim` at ss_cold and ss_cold_bcs). The section alone between 50 Ohm ports moves +0.019 dB between the two corners with its gates at vgh, and the held Ron follows the sizer's replica scale within 0.6 %, so the bypass switch is not the cause. In the chain with 50 Ohm ports the bit moves -0.075 dB, and in the channel -0.144 dB. The sections on either side and the driver's input resistance follow the sheet, and the bypassed section couples them while the engaged one isolates them. The sizer weighs each section's sheet shift alone into 50 Ohm, so it cannot see this term.

As a third attempt the Pi was set about 1.3 times above 50 Ohm (shunt arms 102.1 Ohm at 3.66 um, series strips 2.475 um), solved in ngspice so that its own first-order sheet sensitivity cancels the channel's. The shift fell to 0.0002 dB on the schematic, but the smallest step at ss_hot fell from 0.35 to 0.19 dB, the engaged section's S11 rose from -14.5 to -10.2 dB at ss_cold, the channel's input match at tt fell 1.2 dB and the code errors rose at the wcs corners. It buys a design target with margin on rows of the specification (the smallest step), so the variant was not drawn and the cells stay as trimmed in item 30.

## 37 The sizer's refit was a different circuit

Run A2 judged the committed cells with the sizer on the extracted core's capacitance and the driver's input impedance, with no refit (`--cells`). It predicts 0.364 dB RMS amplitude at ff_hot against 0.349 dB from the states bench on the extracted core, with every bit within 0.037 dB, and within 0.03 dB of run C6 at the other four corners. The 0.53 dB of the earlier record was the sizer's prediction for its own refitted values, whose objective pulls every single bit to its weight at 2.4 GHz and lets the band edges go, and under the same model the committed cells score better at every corner but ss_hot. The double count of rppd head capacitance suspected then was not the cause, because the extracted netlist carries the same double count and dropping it from the sizer made the agreement worse (0.405 dB). Stamping the extracted capacitance that the sizer's net mapping misses (21 fF on the inner strip nodes and 131 fF on floating poly bodies) gave 0.348 dB at ff_hot but moved the 8 and 16 dB bits up to 0.09 dB away from the bench, so some other term of the Pi model is off and that stamping was left out. The cells are not refitted.

## 38 The chain's loss is mostly series resistance

Run A3 split the reference-state loss at ss_hot and 4 GHz on the schematic (4.10 dB) by shorting or removing one group of elements at a time in the chain bench. The series path of the six sections gives 3.18 dB, the bypass switches' junction capacitance 0.54 dB, the off shunt switches 0.28 dB and the rppd capacitance and bleed the rest. About 28 Ohm of the series path is bypass Ron and 12.4 Ohm the T bits' series arms, 8.9 Ohm of it in the 0.5 and 1 dB bits, whose arms carry more current than their small bypass switches. With every gate at the full 1.08 V supply the extracted core still loses 5.04 dB, and wider bypass switches trade Ron against junction capacitance (at most 0.12 dB, with the 16 dB bit 0.23 dB heavier).

As a third attempt the 0.5 and 1 dB bits were made shunt-only sections at the chain's output (their series arms and bypass switches removed, shunt arms trimmed on the schematic states bench at tt to 276 Ohm, three 2 by 0.44 um strips, for the 0.5 dB bit and 127 Ohm, one 2 by 0.71 um strip, for the 1 dB bit, with the shunt switches and phase capacitors unchanged). The layout generator cannot draw that form yet, so the extracted figures come from the drawn core with those elements removed from its netlist by hand. On that estimate the loss falls from 5.54 to 4.13 dB at ss_hot (3.68 to 4.13 dB at the five corners) and the channel gain at the two crossings that miss 2 dB rises to 3.2 and 3.3 dB. The cost is in the bits: RMS phase rises 0.35 to 0.9 deg, RMS amplitude 0.08 dB at ss_cold_bcs, the largest nominal bit error from 0.13 to 0.18 dB, and the 1 dB bit now moves about 0.09 dB between the sheets, because its shunt arm and the held Ron both follow the sheet. The form was not drawn then. It is drawn since, and its own failures are items 39 and 40.

## 39 The shunt-only bits detuned their neighbours

The 0.5 and 1 dB bits became shunt-only sections on rfout, each an rppd arm to its shunt switch with a phase capacitor across the arm. The first layout pass stopped because layout/sizes.py compared the shunt strips with their nets as well as their sizes, and it now compares width and length only. Solved alone into 50 Ohm, the arms came out at 202 and 95 Ohm and read heavy in the chain, because the driver's input and the chain behind rfout raise the impedance there, so the arms are solved in the chain into the driver at every corner and crossing. With the series arms gone the load after the 16 and 4 dB sections changed, and at ss_cold_bcs the 16 dB bit read 0.68 dB heavy and the 4 dB bit 0.31 dB heavy at 4 GHz (states), so 50 mismatch samples gave 0.308 dB of bit error there (mc_bits, 50 samples at ss_cold_bcs). A larger 4 dB phase capacitor did not move the 4 GHz rise on the bench, and a minimax refit of the shunt arms either switched the small bits nearly off to offset the large ones or, bounded to 15 %, gained 0.014 dB. The 16, 8, 4 and 2 dB sections were refined in the chain instead (item 42). The chain's loss at ss_hot fell from 5.54 to 3.79 dB (att_chain.toml chain, before the coils' parasitics), and the placement of both shunt bits on rfout gave the lowest worst-case RMS amplitude of the 25 placements that the sizer compared.

## 40 The extracted core counted the rppd capacitance twice

Magic puts each strip's heads, contacts and metal on its terminals and its body on a floating node, and the kit's rppd and rhigh models at postsim=0 add half of body and head at each terminal again. layout/merge_fingers.py now writes every poly resistor with the model's capacitance set to zero (a=0 p=0, which keeps the postsim=0 resistance) and folds each floating body half into each end of its own resistor. A body couples to its neighbours' terminals too, so the owners are taken greedily from the strongest coupling to a resistor's terminals, and a body that hardly couples to its owner stops the script. On the cells of run C6 the chain's loss at ss_hot fell from 5.544 to 5.119 dB (chain at ss_hot) and the channel gain at tt rose from 3.30 to 3.63 dB (states at tt). Both configurations of signoff/ now take that netlist through their extracted key, and layout/chain.toml, which has no extracted key, gives Magic's own netlist to the merge.

## 41 The driver's parasitics took a decibel and the low-frequency mu

With the MIM capacitors as the kit's cap_rfcmim units, 50 pH in each supply return with damped local decoupling, and the input coil's winding and substrate capacitance, the driver's S21 at 4 GHz fell from 8.2 to 7.22 dB at tt (amp at tt). Its smallest mu, 1.045, sat at 0.1 GHz, where the series output capacitor leaves the output port almost reactive and mu tends to one over the magnitude of S22. Doubling the output coupling to 25.6 pF lifted mu at 0.1 GHz to 1.14 at tt and 1.109 at the worst crossing (amp at every corner and crossing), with the gain unchanged.

## 42 The coils' own capacitance broke the phase compensation

Each coil became a spiral estimate with its winding capacitance and half its substrate capacitance at each end (cells/coil.sp). With 10 um tracks the 16 dB bit read 1.25 dB light and lagged 9.7 deg at 4 GHz, and the RMS errors at ss_hot rose to 1.07 dB and 7.7 deg (states at ss_hot, cells of run C6 with each capacitance counted once). A smaller 16 dB coil alone left 0.80 dB at 1.6 nH and 0.91 dB at 2.2 nH, because the same capacitance tilts the reference state, and the sizer's refit with 10 um coils, once it stamped the coils' capacitance, predicted 0.54 dB at worst. The Pi coils sit in series with R2, so their Q hardly matters, and a 3 um track carries about 40 % less substrate capacitance (96 fF against 167 fF at 2.35 nH). With 3 um phase coils the sizer refined the 16, 8, 4 and 2 dB sections in the chain into the driver at every corner and crossing, and the states bench gave 0.29 to 0.45 dB and 3.1 to 3.5 deg at tt, ss_hot, ff_hot and ss_cold_bcs. The 16 dB section now sits above 50 Ohm (S11 -11.2 dB alone) and moves 0.13 dB between the sheets in the sizer.

## 43 Trimming the shunt bits at one frequency tilted the band

With no mismatch the refined 16 dB bit read 0.16 dB heavy at ss_cold and 0.20 dB at ss_cold_bcs, and the 1 dB bit 0.18 dB light at ss_cold (mc_bits at both corners). Trimming each at 2.4 GHz brought every bit within 0.09 dB, but the RMS amplitude error at ff_hot rose from 0.447 to 0.477 dB, because a shunt bit on rfout weighs the driver's input impedance, which falls from about 59 to 33 Ohm across the band, so the 1 dB bit read 0.39 dB heavy at 1 GHz and 0.08 dB light at 4 GHz (states at ff_hot). The shunt arms and their phase capacitors were then refit by the sizer over the band (97.5 Ohm with 60.1 fF and 207 Ohm with 27.0 fF), keeping the 16 dB trim. The bits then read within 0.096 dB at ss_cold and ss_cold_bcs (mc_bits), and the RMS errors were 0.33 to 0.43 dB and 3.5 to 4.0 deg at tt, ss_hot, ff_hot and ss_cold_bcs (states).

## 44 vgh drooped under a code change

With the gate drivers on vgh, which hung from the Ron loop's regulated node through the level shift with 1.35 pF of its own, every bit released or engaged at once pulled vgh down by 128 to 149 mV (15.7 % at ss_hot, ron_start with the chain and gate drivers as its load). The gate charge is 0.94 pC for 63 to 0 and 0.40 pC for 0 to 63, with 0.35 pC in the first nanosecond, before the pass device turns on, and the droop scaled about as the inverse square root of the capacitance, so 10.8 pF outside the loop still gave 5.7 % at ff_hot. vgh is now the loop's regulated node, driven by the follower with 9.4 pF inside the loop, and the shift moved to the replica's side as a weak-inversion PMOS source into a string of strips. Attempts that failed on the way: a shift source from a mirror unit gave only 70 % of its current at ss_hot; with no standing sink on vgh the pass device starved and the loop gain fell from 49 to 24 dB at ff_hot; 0.6 pF on the compare node cut the margin from 66 to 41 deg and slowed the start at tt to 163 ns; 0.15 pF from vgh to the pass gate raised the droop; the follower's bulk on vdd slowed the start at ss_hot to 89 ns; no shift at all left the Ron error at -3.9 to -9.7 %; and a wider follower or fewer sink units sped the cold start but took the ss_hot_bcs and ff_cold_wcs starts past 100 ns. The droop is now 2.8 to 4.1 % with recovery in 3.3 to 13.6 ns at the five corners, and Ron sigma is 1.82 % (ron_start, ron_loop with 30 samples at ss_cold_bcs). At ss, 1.08 V, 85 C with best-case passives vgh sits 47 mV under vdd, the shift source runs out of headroom and the droop is 5.11 %, and at ff, 1.32 V, -40 C with worst-case passives the recovery takes 25.8 ns.

## 45 A lower driver input resistance moved the shunt bits

With its parasitics in place the driver gave 7.2 dB at 4 GHz at tt and the channel 2.34 dB at ss_hot, under the 3 dB of gain_margin. A 450u NMOS with Rf near 200 Ohm and a 1.9 nH input coil brought the input resistance at 1 GHz from 50 to 71 Ohm down to 35 to 52 Ohm and met gain_margin at every corner and crossing (amp at every corner and crossing, states at seven), and the trade was measured from Rf 238 down to 95 Ohm, about 0.08 dB of channel gain for each ohm. On the sections re-solved with the coils' parasitics that driver left 0.61 to 1.01 dB of RMS amplitude error (states at four corners), because the shunt bits on rfout weigh the driver's input impedance, which then spread 35 to 52 Ohm over the corners, and neither a sizer refit nor a 1.3 or 1.5 nH coil brought ss_cold_bcs under 0.65 dB. The committed driver keeps the 270u NMOS, Rf of 238 Ohm and the 1.3 nH coil, with that work's other changes: no series output resistor, a 4.7 pF load gate filter behind 1.9 kOhm, 14 Ohm of damping in the decoupling and a 640u load. It gives 6.8 to 9.1 dB at 4 GHz, mu of 1.108 or more over 0.1 to 20 GHz at every corner and crossing, and 3.6 to 4.8 dB of channel gain at tt, ss_hot, ff_hot and ss_cold_bcs with 0.29 to 0.40 dB and 3.1 to 3.6 deg of RMS error (amp, states). Attempts that failed on the way: a 500u NMOS dipped mu to 1.091 near 5 GHz at ff, 1.32 V, -40 C, wcs; more current with the 270u NMOS cost load headroom at ss, 1.08 V, 85 C, bcs; shorter loads lost gain hot; and 1 to 2.5 Ohm for mu cost 0.15 to 0.45 dB.

## 46 Code changes overshot, and equal gate RC did not stop it

The glitch bench steps codes through the sequencer with the bias on. On the cells of run C6 the carry 31 to 32 rose 4.93 dB above the larger settled level at tt and 32 to 31 fell 5.67 dB below the band, and 63 to 0 left the band by 15.97 dB (glitch at tt), so the bench catches the fault of DR-27. A run with no tone showed why: at 63 to 0 the switching charge coupled into the line at -50.7 dBV at 2.4 GHz, 5.8 dB above the signal in the 31.5 dB state. Equal gate RC of 2 ns with the old inverters still left 16.3 dB, and a release delayed by about 0.7 ns through an RC and a NOR turned the overshoots into 5 dB holes (7.4 dB with a longer delay). The gate drive now turns each output device on through its own 0.8 ns RC and off at once, every gate resistor is scaled for a 1.5 ns gate RC with the extracted wiring, and the output devices are sized per bit so that every gate crosses half of vgh 2.5 ns after att rises and 2.85 ns after it falls at tt. That brings the worst excursion to 1.85 dB at tt, 1.91 dB at ss_cold and 3.04 dB at ff_hot (glitch at three corners, before the shunt-only bits and the new Ron loop were merged), where the 16 dB carry errs on both sides for every engaging lead from 0.3 to 0.6 ns and the faster edges at ff_hot bring the switching charge back. An ideal vgh raised the excursion from 3.7 to 7.2 dB on an earlier driver, because the droop softens the edges. The soft drivers doubled the run time of the wake and function benches (15.8 and 9.9 minutes at tt). A deck's own subcircuit named gate_drv is replaced by the listed cell under `signoff sim`, so trial drivers must take other names.

## 47 Single mismatch samples read the held Ron beyond 3 %

The code table now prints the replica's Ron error in every mismatch sample (row mc_ron_error). In run C8, 15 of its 100 samples at ss_cold and ss_cold_bcs read beyond 3 %, at worst 5.31 %, with a mean of -0.96 % and a sigma of 1.91 % over the 100. Samples whose operating point came through ngspice's transient fallback and samples without it lie in the same spread, so the cause is the loop's own mismatch, not a loop that failed to settle, and the bit-error rows still hold (0.135 and 0.206 dB). The row was not yet in signoff/pending, so run C8 ended SIGNOFF FAIL on it alone. It stands there now as unmet, and a smaller loop offset (a larger pair or an offset count below one) is the next step.

## 48 The clean-clone run took 56 minutes

Run C8 took 56.4 minutes on 8 cores against the 30 minutes planned. The soft gate drive doubled the run time of the wake and function transients (15.8 and 9.9 minutes at tt, item 46), and the glitch bench adds a transient of about 10 minutes at each corner.

In run C8 the spec check took 46 minutes for about 20,000 core-seconds of simulation: the 100 mismatch samples of mc_bits (6,000), wake (5,300), function (3,100), glitch (2,200), p1db (1,500) and power (1,300), with the five model runs and the states bench behind them. The faults took another 8 minutes, most of it the model refitted at five corners. The following remedies were run. The p1db sweep now jumps from its small-signal point at -30 dBm to -20 dBm and stops at the first point that compresses by 1 dB, which took the tt run from 335 to 142 s with the same P1dB (-5.938 dBm, p1db at tt). The glitch rows now come first among the project's own rows, because the benches started in the order of their first rows and the glitch transients ran last in run C8. Each of the 64 operating points of a mismatch sample needs ngspice's dynamic gmin stepping, about 390 Newton iterations at 1.4 ms, because the first iteration finds a singular matrix. A larger gmin factor, source stepping, no first iteration, the default sparse solver and a shunt resistance at every node were each no faster. Nodesets at the 20 nodes of the channel's top level, taken from the sample's own operating point, let every code converge directly (413 iterations for seven operating points against 2,721), but rounded values made it worse, and the sample's own values are known only after its first operating point. A looser truncation tolerance (trtol of 20) left the wake run at tt unchanged (112,806 points, 1,327 s), and a 20 ps step limit in the glitch transient took fewer points but no less time (463 against 470 s at tt). The two copies of the channel in the wake and function benches stay, because the static copy is the yardstick of the settled gain. Run C9 then took 60.0 minutes. Its wake, function and power runs took about 30 % longer than in run C8 (wake at tt 1,367 s against 1,038 s) while its glitch runs took about 10 % less (380 to 410 s against 430 to 460 s), although both benches hold the same gate drivers, and that difference was not traced. The overrun stands in signoff/pending.

## 49 The driver's output match costs gain or moves its input

The channel's output return loss is -5.9 to -6.8 dB (run C8), against the -10 dB stretch row. The driver's output impedance is low rather than reactive (28 - j8 Ohm at 1 GHz and 20 - j10 Ohm at 4 GHz at tt), and Rf and gm set it just as they set the input impedance, so a lossless output network that changes the drain load also moves the input through Rf. Three remedies were run on the amp bench at the five corners, with the states bench at ss_hot and ss_cold_bcs for the last. A series output resistor of 12 Ohm met -10 dB on the driver alone but took 1.3 to 1.4 dB from S21 at 4 GHz, the channel gain at ss_hot fell to 2.46 dB against the 3 dB of gain_margin, and the channel still read -9.51 dB there (8 Ohm left -8.6 to -9.6 dB). A 200u NMOS with Rf of 4 by 3.0 um, holding the input resistance at 1 GHz, moved the output match by under 0.8 dB and cost 0.6 to 1.6 dB of gain. A low-pass output section inside the cell (a 1.3 nH coil on a 4 um track and a 20 by 20 um cap_rfcmim shunt returned through 5 Ohm) gave -10.6 to -13.7 dB on the driver alone with mu of 1.17 or more, but the input impedance at 4 GHz fell by 5 to 8 Ohm, so the RMS phase error at ss_hot rose from 3.50 to 4.96 deg, src_gamma_max fell from 0.105 to 0.003, and the channel still read -9.34 dB at ss_cold_bcs. A bare series coil reached -9.3 dB at tt with mu down to 1.05, an undamped shunt capacitor left mu at 1.03, and Rf taken after the coil was unstable. The driver is unchanged and the row stays open.

## 50 The settling tail sits in the section's own gate RC

The 31, 0, 32 chain settles within 0.1 dB in 20.7 ns at ss_cold (glitch at ss_cold, 2.10 dB of excursion on the present cells), against the 20 ns of glitch_settle. Saving the 16 dB section's internal shunt gate in a scratch run at ss_cold showed the tail: after the 0 to 32 edge it approaches vgh with a time constant of about 2.8 ns, its shortfall halving every 2 ns (231, 112, 56 and 28 mV at 6, 8, 10 and 12 ns), while the driver's output gp5 is already within 5 to 12 mV of vgh. The gate RC is 1.5 ns at tt only, because the rhigh gate resistors read 39.2 kOhm at tt, 56.9 kOhm at ss_cold and 25.7 kOhm at ff_hot. Three changes of the gate driver were run at ss_cold and ff_hot on a scratch copy of the glitch deck that drives att 30 ps after the clock (20.69 ns and 2.08 dB at ss_cold on the present driver, against 20.71 ns and 2.10 dB from signoff). A second pull-up at three times the width behind a slower RC left the settling at 20.75 ns and raised the excursion to 2.47 dB and the vgh droop from 24 to 41 mV, because the driver's output was not the limit. An engaging capacitor at 0.7 and 0.5 times brought the settling to 20.30 and 19.91 ns but raised the excursion at ff_hot to 3.60 and 4.72 dB. All four driver capacitors at half gave 19.92 ns with 10.19 dB at ff_hot on 63 to 0. The driver is unchanged. A gate resistor with less spread than rhigh in the sections, which needs the chain redrawn, is the next step.

## 51 A quieter Ron loop started too slowly

The Ron error of single mismatch samples (item 47) was split by running the ron_loop bench's 30 samples at ss_cold_bcs with the mismatch of one group of devices kept and every other device of the loop at mm_ok=0. The replica's four fingers gave a sigma of 1.26 %, the loads 1.09 % and the pair 0.84 %, against 0.25 % for the mirrors and 0.12 % or less for each strip string, the shift and the follower (1.90 % with every device). The replica term is large because the kit draws Vth and dl once for each instance, whatever its finger count, so only separate instances average. A replica of 32 separate fingers (four stacks of eight), a strip leg of 8 feed units that doubled the sense voltage to about 61 mV, a 160u/2u pair, 40u/2u loads with 85 mV of degeneration and a larger Miller capacitor brought the sigma to 0.89 % with a mean of -0.37 % (ron_loop, 30 samples at ss_cold_bcs), and 10 samples of the code table at ss_cold read 1.55 % at worst (mc_bits). It took 60 uA more, its nominal error spread to +2.1 % at tt and +2.2 % at ff_hot because the shift current does not follow the feed current, and the loop started in 103.7 ns at ss_cold_bcs, against 100 ns, with a recovery of 20.26 ns (ron_start), because vgh overshot towards vdd while the large gates on the first stage's output charged. Shorter second-stage devices (80u/1u and 20u/1u) started in 54.8 ns at ss_cold_bcs but in 106.5 ns at ss_hot and in 230 ns at ss, 1.08 V, 85 C with best-case passives (ron_start at the five corners and two crossings), where the loop on main starts in 97.7 ns, because the large load mirror then lagged. Lengths of 1.5 um gave 81.3 and 98.5 ns, too close to the limit, and a smaller Miller capacitor cost 10 deg of margin. The loop on main is kept, and a start-up pulse that precharges the load mirror, with a shift current taken from the feed current, is the next step.

## 52 Gate resistors in rppd held the gate RC over the corners

The sections' gate resistors and the gate driver's four soft-on resistors were rhigh, which reads 39.2 kOhm at tt, 56.9 kOhm at ss_cold with worst-case passives and 25.7 kOhm at ff_hot, so the gate RC stretched at the cold corner (item 50) and shortened at the fast one, where the switching charge came back. With heads counted the sections' resistors were also about 9 % above their comments (a 1.6 ns gate RC at tt, not 1.5 ns). Every section gate resistor is now an rppd strip of the same resistance at tt (one 0.5 um strip, 11.45 to 25.1 um long, on the large gates, and 3 to 7 strips drawn as a meander on the small shunt gates, shortened until their delay with the strips' own capacitance matched the old gates within 1 to 4 %), and the driver's soft-on resistors are 0.5 by 76.88 um rppd strips. The drawn chain signed off clean with the open-via fault caught (att_chain), 14 % smaller at 30,107 um2, the RMS phase error at tt and ss_hot moved by 0.07 deg or less (states), and the Ron loop's start and recovery at ss_hot by under 0.5 ns (ron_start). The section resistors alone made the 31 to 32 carry at ss_cold dip 3.27 dB, against 2.10 dB before, because the 16 dB series gate then crossed half of vgh 0.37 ns earlier than the other bits'. With the driver's resistors in rppd too the glitch bench gave 2.04, 3.47, 3.04, 1.96 and 2.76 dB of excursion and 17.4, 18.6, 17.8, 16.5 and 17.4 ns of settling at tt, ss_cold, ss_hot, ff_hot and ss_cold_bcs (glitch at the five corners), against 1.77 to 5.74 dB and 15.3 to 20.7 ns before, so glitch_settle is met and the worst excursion fell from 5.74 to 3.47 dB. The engaging lead is still tuned at tt, and a lead tuned for each bit at ss_cold is the next step on the glitch row.
