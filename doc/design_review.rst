.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

====================
ocatten design review
====================

1 Plan review
=============

The plan was reviewed before design work by reviewers who worked concrete failing cases through it by hand calculation. The table below keeps each finding with its fix and the test or run that covers it. The figures of its last column are from the first cut (runs S1 and M1). The current figures of the same benches are those of run C9 in the README, and the repairs since the first cut are the findings DR-13 to DR-36 of sections 3 and 4. Every open point is also a row of signoff/pending. Run S1 is `signoff run signoff/ocatten.toml -j 8` of 2026-12-22 at commit dfc5931 on the schematic, and run M1 is `make mc300` of the same day at commit e83eb1d (runs/mc_bits_300.txt), whose circuits are those of run S1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR-1
     - Coils sized as R2 squared times Coff leave the reference state lagging by the off shunt arms and series junctions, about 6 to 7.5 deg RMS at 4 GHz.
     - serious
     - The sizer solves each coil and the 2 and 4 dB phase capacitors for equal insertion phase with every capacitance included, and then refines them in the chain into the driver's input impedance.
     - states rms_phase_deg at every corner (2.35 to 4.08 deg in run S1, schematic). tests/test_sizer.py holds each bit's relative phase within 1 deg from 1 to 4 GHz by an independent ABCD cascade.
   * - DR-2
     - Weights sized at typical Ron all read low when Ron rises 1.5 times at ss_hot, 0.55 dB RMS.
     - serious
     - Sizing at the middle of the Ron spread from the kit bench (778 Ohm um between tt and ss_hot), Pi shunt Ron at 5 to 8 % of its arm, and a refinement over all four corners at once, each with its own Ron, passives and driver input. The sizer also reports the RMS error with Ron at 0.75 and 1.5 times typical.
     - states rms_amp_db at every corner (0.26 to 0.44 dB in run S1, schematic). The sizer's report (make size) gives 0.58 dB at both ends with Ron at 0.75 and 1.5 times typical, over the 0.3 dB that the plan asks, so that point stays open.
   * - DR-3
     - A common-source stage on 12 mA with a supply-referenced bias gives 9.2 to 10.4 dB at 4 GHz, and about 2 dB of channel gain at ss_hot.
     - serious
     - A bias mirrored to the driver's load with a start-up device, and a locked start-up row. The constant-gm core of the plan moved the driver current 2.5 times over the corners once the load stayed in saturation, so it was replaced by a Vgs over R reference at the driver's current density (14 to 16 mA at every corner in the amp bench). A small PMOS copy of the load lifts the gate above the drain, which keeps the load in saturation at 1.08 V.
     - amp (s21_4g_db beside mu_min), states gain_min_db, power active_mw, startup start_ns. The driver gives 7.8 to 8.9 dB in run S1 at 4 GHz against the 11 dB target, so that point stays open, while the channel gain row is met at every corner (2.54 dB at worst, ss_hot, in run S1).
   * - DR-4
     - 0.15 dB systematic plus 0.15 dB at 3 sigma fills the 0.3 dB bit limit, and 300 draws leave 3 sigma.
     - serious
     - Budget of 0.10 dB systematic plus 0.15 dB at 3.6 sigma. The 8 and 16 dB resistors have at least 13 um2 each and share one width within a section, and the sizer prints each bit's predicted sigma (0.028 dB or less).
     - mc_bits bit_err_db and min_step_db, 50 samples at ss_cold in CI (0.227 and 0.301 dB in run S1). In run M1, 300 samples gave a largest bit error of 0.251 dB and a smallest step of 0.299 dB, and the sampled sigma of each bit (0.002 to 0.021 dB) agrees with the sizer's. The 8 dB bit's systematic error is about +0.19 dB, over the 0.10 dB budget, so that point stays open.
   * - DR-5
     - A free-running clock on 16 flops draws about 52 uA at ff_hot, and d_cosim draws no current.
     - serious
     - sg13g2_lgcp_1 gates every flop but the two en synchroniser flops in OFF, and the power bench simulates the routed netlist of kit cells at transistor level with its wire capacitance. The clock tree is built on the gated clock alone, so clk drives its three ungated sinks directly. clk must run during power-down.
     - power pd_ua at ff_hot and active_mw at tt on the routed netlist (run C6). Fixed.
   * - DR-6
     - Edge-driven wake-up loses a burst after a short en gap.
     - serious
     - The sequencer follows the synchronised level of en through OFF, SETTLE, ON and HOLD.
     - seq_rtl (every state, en low for 1 to 11 clocks, en high for 1 to 13 clocks, rst_n pulses with en high; run C6) and the wake bench with a 50 ns gap (window 2). Fixed.
   * - DR-7
     - The driver's capacitive input makes the 4 and 16 dB bits read 0.06 to 0.13 dB low.
     - serious
     - The sizer refines every section into the driver's input impedance taken from the amp bench at each corner. The driver is now matched to -12.9 dB or better at every corner and crossing with its 1.3 nH input coil (DR-13).
     - mc_bits and states on the whole channel, and a sizer test against a 300 fF load.
   * - DR-8
     - One gain per code gives a relative phase of exactly 0 in the model.
     - serious
     - Per-bit complex weights blended by each bit's control.
     - model bench rms_amp_db and rms_phase_deg beside the transistors' at every corner (row model_phase, run C6), tests/test_model.py, and the swapped-coil fault. Fixed.
   * - DR-9
     - The self-biased drain leaves 0.2 to 0.35 V of swing, short of the P1dB target.
     - minor
     - None, because blocking Rf's DC path removes the drain's DC feedback. The figure is recorded.
     - p1db at every corner (stretch), -7.34 dBm at worst in run S1, missed.
   * - DR-10
     - About 0.8 pF along the chain gives S11 near -8 dB at 4 GHz.
     - minor
     - Small 0.5 and 1 dB series switches, and no inductor beyond the two coils.
     - states s11_max_db (stretch), -4.90 dB at worst in run S1, missed.
   * - DR-11
     - Reset removes the bias in the same instant as it forces mute.
     - minor
     - Reset forces att to mute at once and clears bias_en MUTE_CYCLES later through a clocked path.
     - seq_rtl's assertion that bias_en never falls within MUTE_CYCLES clocks of mute, the logic fault bias_with_mute, and the rst_n pulse of the wake bench (rows reset_order and reset_hold, run C6). Fixed.
   * - DR-12
     - Slow transistors with the kinder passive corner lose 0.65 dB of gain.
     - minor
     - The plan's constant-gm bias was replaced (section 3), and the Vgs over R bias holds the current, not gm times Rf, over the rppd corner, so the case is open for the new bias.
     - Run X2 on the extracted core (runs/crossings.txt) and the fifth corner ss_cold_bcs in CI (run C6). The channel gain misses 2 dB at ss, 1.08 V, 85 C with bcs passives (1.96 dB) and at ff, 1.08 V, 85 C with wcs passives (1.86 dB), listed in signoff/pending. Shunt-only 0.5 and 1 dB bits gave 3.2 and 3.3 dB there on a hand-edited estimate of the extracted core (run A3, doc/failures.md item 38), not drawn yet.

2 Second review of the plan
===========================

A second reading of the plan and the specification gave three more cases, each worked through here by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test or run, and status
   * - R2-1
     - The wake and function rows are relative, so a channel that wakes with an unbiased driver passes both, and MUTE_CYCLES had no value.
     - wake and function compare the settled gain with a copy of the channel held in the reference state by static sources in the same transient, and give no figure when they differ by more than 0.5 dB. MUTE_CYCLES is 8 clocks. The wake bench raises en again just as HOLD ends, so bias_en drops for one clock (10 ns at tt) before the third wake-up, and the measurement gives no figure unless bias_en fell after the second window and rose again for the third. The start-up of the bias re-arms after such a pulse.
     - wake (three windows, the third after a one-clock drop of bias_en, printed as bias_gap_ns), function, startup restart_ns, and tests/test_measure.py with a last window that does not start from power-down. Fixed.
   * - R2-2
     - A bit error with a sign and only an upper limit passes a 16 dB bit that gives 15.6 dB.
     - bit_err_db and code_err_db are the largest absolute errors. The model's gain_err_db will be absolute too.
     - tests/test_measure.py with a 16 dB bit 0.4 dB low, and the model bench's gain_err_db, an absolute difference (row model_agreement, run C6). Fixed.
   * - R2-3
     - The power bench simulates the synthesised netlist without the clock buffers that run through power-down.
     - Simulate the routed netlist of the sequencer with its clock tree and wire loads in the power bench.
     - The power bench simulates the routed netlist with its three clock buffers behind the gate and the routed capacitance of every net. pd_ua at ff_hot is 6.62 uA in run C6, against 6.40 uA on the synthesised netlist in run C4. Fixed.

3 Review of the first cut
=========================

The landed first cut was read by a reviewer who had no part in it, and each failing case was run on it one bench at one corner. A second reviewer then read the revised plan. Their findings DR-13 to DR-25 are kept below. Run X2 is `make crossings` (runs/crossings.txt, its commit on its first line), run M3 is `make mc300` (runs/mc_bits_300.txt), and run C6 is the clean-clone CI run whose figures filled the README and the datasheet before the work of section 4. Every row of run C6 runs on the extracted section chain. Runs A1 to A3 are the third attempts at the sheet shift, the sizer's agreement and the chain loss (doc/datasheet.md, section 8). Every other figure names its bench and corner, run by `signoff sim`.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR-13
     - The sections were bent far from matched into the driver's input (53 - j40 Ohm), so the weights followed the rppd corner: the 16 dB bit read -0.27 dB at ss, 1.08 V, -40 C with bcs passives, and the RMS amplitude error was 0.70 dB at ss, 1.08 V, 85 C with bcs passives.
     - serious
     - The driver is matched with a 1.3 nH input coil (a lumped model outside the drawn core) and an Rf of about 240 Ohm, so S11 of the driver alone is -12.9 to -16.9 dB at every corner and crossing. The sections were re-sized near matched into the driver's input at every corner and crossing. The slow cold crossing with bcs passives is the fifth corner of signoff/ocatten.toml.
     - amp at every corner and crossing, states and mc_bits at the fifth corner (run C6, X2). tests/test_sizer.py fails a section that moves over 0.05 dB between the sheets. Open: on the extracted core the 16 dB bit moves 0.16 dB between ss_cold and ss_cold_bcs, and it is trimmed to centre between them (doc/failures.md item 30). The shift comes from the neighbouring sections and the driver input that terminate it, which the sizer's per-section check does not see (run A1, item 36); the sizer gives 0.054 and 0.078 dB for the 0.5 and 1 dB bits (pending sheet-rule).
   * - DR-14
     - Fast transistors at -40 C give about 0.7 times typical Ron, outside the spread sized for, and 0.59 and 0.56 dB of RMS amplitude error.
     - serious
     - Ron is held by the replica loop of DR-20, and the refinement runs over the four corners, the fifth and the seven crossings.
     - states at ff, 1.32 V, -40 C with both passives (run X2), and the ron_error row of the project's own at every corner (run C6).
   * - DR-15
     - The drawn switches' source and drain metal adds to the model's Coff and retunes the coils (RMS phase 5.76 deg at ss_cold with estimated capacitors).
     - serious
     - One 240 um switch was drawn (layout/switch.tcl) and extracted. With the generator's vias the metal gave 69 to 111 fF, and with vias at each strip's own end 36 fF, which still doubles the model's Coff (0.373 against 0.183 fF/um). The kit bench takes its figures from that switch, the sections were sized against it, and the core's switches are drawn the same way.
     - Every channel row of signoff/ocatten.toml on the extracted core, its switch fingers merged exactly into instances of m fingers (layout/merge_fingers.py), at every corner (run C6) and crossing (run X2).
   * - DR-16
     - The bias loop's stability was not shown, and the Miller capacitor's right-half-plane zero left no margin by estimate.
     - serious
     - A bias_loop bench with a Tian probe at the compare node. The loop had a negative margin at two crossings (-35 deg at ff, 1.32 V, -40 C, wcs), and a 3.2 kOhm rppd in series with XCC mends it.
     - bias_margin, a row of the project's own at 45 deg, at every corner (run C6) and crossing (run X2).
   * - DR-17
     - The sizer left out the rppd's own end capacitance, about 110 fF along the chain.
     - minor
     - The sizer stamps 90 aF/um2 and 25 aF/um on each half of every strip.
     - tests/test_sizer.py, states at every corner (run C6).
   * - DR-18
     - The channel's gain fell by 4.4 dB across the band, 1.4 dB of it from the chain's mismatch into the driver.
     - minor
     - The driver match of DR-13, and the gain at 1, 2.4 and 4 GHz at every corner in the datasheet.
     - states gain_1g_db, gain_2g4_db and gain_4g_db (run C6), tests/test_measure.py.
   * - DR-19
     - Only the rppd body follows the sheet, so fixed heads of unequal share moved a matched 16 dB Pi by +0.19 dB between the sheets.
     - serious
     - The sizer models body and heads apart, each with its own temperature coefficient, and searches the strip count of every arm for the smallest sheet shift. With the drawn Coff the 16 dB section's shift had the other sign, and the balance came from the strip counts, not from three series strips.
     - tests/test_sizer.py (one strip an arm moves +0.116 dB and fails, two strips in R2 give +0.020 dB and pass), and the sizer's report of each bit's shift.
   * - DR-20
     - Ron's spread moves near-matched sections beyond the RMS limit (0.70 and 0.73 dB at 0.7 and 1.5 times Ron by estimate).
     - serious
     - A replica loop (cells/ron_loop.sp) sets the gate drivers' high level so that a replica switch's Ron equals an rppd strip's, and returns vgh to vdd in power-down so that mute holds. Its fourth cut feeds the replica and a string of section strips from one node, so the amplifier's offset counts once and no mirror enters Ron (doc/failures.md item 28). Ron is held within 0.6 % at every corner and crossing, with 2.19 % sigma from the loop's own mismatch.
     - ron_margin, ron_error, ron_sigma and ron_start rows of the project's own (run C6: 67.5 deg, 0.40 %, 2.19 % and 95.0 ns at worst), and ron_loop and ron_start at every crossing (run X2). The bit-error rows are met at 0.216 dB at ss_cold and 0.177 dB at ss_cold_bcs (run C6), and 300 samples at ss_cold give 0.224 dB with every sample monotonic (run M3).
   * - DR-21
     - A coil 20 % high is caught by no row.
     - serious
     - The coil-swap fault fails the project's row model_phase, which holds the model's RMS phase to the specification's 5 deg.
     - fault swapped_coils (run C6). Fixed.
   * - DR-22
     - The gate-drive fault patched a schematic that the drawn core replaces.
     - serious
     - The patch exchanges the att inputs of XGD2 and XGD1 in cells/ocatten.sp.
     - The swapped_gate_drive fault of signoff/ocatten.toml on rms_amplitude, on the extracted core (run C6).
   * - DR-23
     - The bias loop bench without its load reads the phase margin high.
     - minor
     - bias_loop holds the bias loaded by drv_amp, with the input coil and 50 Ohm terminations.
     - bias_loop at every corner (run C6).
   * - DR-24
     - A cascode has no headroom at 1.08 V.
     - minor
     - The input is matched by the series coil and Rf, with no cascode.
     - amp and p1db at ss_cold (run C6).
   * - DR-25
     - A slow cold fifth corner would not run the mismatch rows, which are locked to ss_cold.
     - minor
     - mc_monotonic_bcs and mc_bit_error_bcs, rows of the project's own with the same figures and limits, run 50 samples at ss_cold_bcs.
     - Those rows (run C6): mc_monotonic_bcs is met at 0.423 dB and mc_bit_error_bcs at 0.177 dB.

4 Review of the built channel
============================

The channel that met every row of the specification on the extracted core was reviewed again, and each failing case was run on a clean clone. The findings DR-26 to DR-36 are kept below. Run C9 is the clean-clone CI run whose figures fill the README and the datasheet, and run C8 the one before the gate resistors became rppd. Every other figure names its bench and corner, run by `signoff sim`, and the attempts are items 39 to 51 of doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR-26
     - From a source of reflection 0.2 at its worst phase, the RMS amplitude error was 0.63 dB at tt and 0.84 dB at ss_hot, and the RMS phase error 5.0 to 5.5 deg, because the reference state's input reflection differs from the engaged states'.
     - serious
     - The states post step cascades a source of each reflection and phase onto the 64 S-parameter sets and finds the largest reflection that holds 0.5 dB and 5 deg (src_gamma_max). The 0.5 and 1 dB bits are shunt-only sections, which took the reference path's series resistance from 40 to 25 to 29 Ohm.
     - Row src_match at every corner, tests/test_measure.py (a matched two-port and one mismatched state against their closed forms). Open: 0.077 to 0.188 against 0.2 (run C9), pending src_match.
   * - DR-27
     - A code change overshot: 31 to 32 rose 4.8 dB above both states at tt, and vgh fell from 0.91 to 0.76 V.
     - serious
     - The glitch bench steps the codes through the sequencer, and the gate drive was rebuilt with soft output stages, gate RC alike on every section and an engaging lead, with every gate and soft-on resistor in rppd so that the RC holds over the corners. vgh is the Ron loop's regulated node with 9.4 pF inside the loop.
     - Rows glitch, glitch_settle, ron_droop and ron_recover at every corner. The bench gave 15.97 dB on the old drive at tt, 1.77 to 5.74 dB and 15.3 to 20.7 ns on the soft drive with rhigh gate resistors (run C8), and 1.96 to 3.47 dB and 16.5 to 18.6 ns with rppd (run C9), with the droop at 3.0 to 4.3 % and recovery within 17.9 ns. glitch_settle, ron_droop and ron_recover are met. Open: glitch, pending after the recorded attempts of doc/failures.md items 46, 50 and 52.
   * - DR-28
     - The extracted core counted the rppd capacitance twice, and the pending row that blamed the tool was wrong.
     - serious
     - layout/merge_fingers.py folds each resistor's floating body into its ends and zeroes the model's own capacitance, and both configurations take that netlist through their extracted key. The tool row is gone.
     - tests/test_merge_fingers.py (a one-strip extraction against the kit's formula in ngspice), chain and states at every corner: chain_il 3.61 to 4.07 dB (run C9), against 4.96 to 5.54 dB with the double count (run C6). Fixed.
   * - DR-29
     - The gain and mu margins rested on a driver with no substrate capacitance, no return inductance and ideal coils.
     - serious
     - cap_rfcmim units, 50 pH supply returns with damped decoupling, and coils with winding and substrate capacitance from a spiral estimate (cells/coil.sp). The phase coils are 3 um tracks, and the sizer solves the sections with the coils' capacitance.
     - Rows gain_margin and amp_margin at every corner: 3.62 dB and 1.114 at worst (run C9); amp at every crossing gave mu 1.108 or more. Met at the corners; both met at every crossing (run X4).
   * - DR-30
     - ron_start judged made-up switch loads, and mismatch samples could pass on a loop that never settled.
     - minor
     - The Ron loop benches hold the drawn chain and the gate drivers as the channel does, and mc_bits prints each sample's Ron error.
     - Rows ron_start, ron_droop, ron_recover and mc_ron_error (50 samples at ss_cold and ss_cold_bcs). In run C9 the first three are met, and 21 of 100 samples read a Ron error beyond 3 % (6.42 % at worst), the loop's own mismatch spread. A quieter loop halved the spread but started too slowly (doc/failures.md item 51), so mc_ron_error stays pending after three recorded attempts.
   * - DR-31
     - Series resistance in the reference path and the driver's input resistance set a floor on the input match.
     - serious
     - Shunt-only small bits, and the sizer's report of the path resistance, the driver's input resistance and the distance between states at every corner and crossing (make size-cells). A driver at 35 to 52 Ohm was built and measured, and left out (doc/failures.md item 45).
     - The sizer's report and row src_match. Open, pending src_match.
   * - DR-32
     - A make-before-break sequence passes through the maximum attenuation for a clock.
     - serious
     - The glitch row bounds the envelope on both sides of the band, and the repair is in the gate drive, inside one clock.
     - Row glitch, tests/test_glitch.py (a hole of known depth). Open, pending glitch.
   * - DR-33
     - Codes one clock apart or a moving bus bring the edge back.
     - serious
     - The glitch bench applies 31, 0, 32 and 15, 16, 32 on consecutive clocks and 16 codes from a fixed seed, and the datasheet states the code's setup and hold to clk from the routed sequencer.
     - The glitch bench, seq_flow (code setup 0.18 ns and hold 0.33 ns at the pins, run C9).
   * - DR-34
     - A coil at rfin cannot make the states' reflections alike.
     - serious
     - No coil at rfin. The sizer reports the distance between the reference state and every other state, which a lossless network leaves unchanged.
     - tests/test_sizer.py (the distance is unchanged by a series reactance), the sizer's report.
   * - DR-35
     - Decoupling vgh outside the loop slows every wake.
     - serious
     - vgh is the regulated node, with its capacitor inside the loop, sized for droop and recovery together with the start.
     - Rows ron_start, ron_droop, ron_recover, ron_margin and wake_time at every corner: 93.6 ns, 4.26 %, 17.9 ns, 65.9 deg and 133.6 ns at worst (run C9). Met.
   * - DR-36
     - Documents omitted the power-up reset and monotonicity's frequency, and misdescribed the 0.5 to 4 dB bits.
     - minor
     - Stated in README and datasheet.
     - make touchstone at tt (47 to 48 is -0.093 dB at 1 GHz), scratch Icarus power-up.

5 Changes since the plan
========================

The following changes were made while the channel was built, before the first cut was reviewed.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Change
     - Reason
   * - Vgs over R bias in place of the constant-gm core
     - The constant-gm current goes as one over mobility times R squared, which moved the driver current from 14 mA at ss_cold to 35 mA at ff_hot. A replica NMOS at the driver's current density holds its Vgs across an rppd resistor, and high Vth comes with high rppd, so the current stays within about 10 %.
   * - Phase capacitors on the 0.5 and 1 dB bits
     - Their reference state lags through the series junctions and the open shunt arm, so alone they led by up to 2.4 deg and read up to 0.5 dB low at 4 GHz at ss_hot. With a capacitor across R2, as on the 2 and 4 dB bits, the RMS amplitude error at ss_hot fell from 0.55 to 0.44 dB (run S1).
   * - Sections refined together in the chain
     - Sized alone into 50 Ohm, the bits tilt with frequency in the chain (see the failure notes), so the sizer solves all 16 values together over the band and the corners.
