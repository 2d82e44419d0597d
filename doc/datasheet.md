# ocatten datasheet

## 1 Description

ocatten is the amplitude control of one transmit channel of a beamforming radio on IHP SG13G2. A 6-bit passive step attenuator with a 0.5 dB LSB and a 31.5 dB range is followed by a resistive shunt-feedback driver. It works from 1 to 4 GHz on one 1.08 to 1.32 V supply over -40 to 85 C. A sequencer powers the channel down and mutes it between bursts, and brings it back within 300 ns of en.

The sections are placed in the order 8, 2, 16, 4, 1, 0.5 dB. The 8 and 16 dB bits are switched Pi sections whose series arm carries a coil (0.549 and 2.944 nH of 3 um TopMetal2 track, outside the drawn core), the 2 and 4 dB bits are switched T sections with a phase capacitor across the shunt resistor, and the 0.5 and 1 dB bits are shunt-only sections on rfout, each an rppd arm to a shunt switch with a phase capacitor across the arm. The specification names switched T sections with rhigh gate resistors for the 0.5 to 4 dB bits. The 0.5 and 1 dB bits are shunt-only instead, to keep their series resistance out of the reference path, and every gate resistor is an rppd strip, to hold the gate RC (about 1.6 ns at tt) over the corners. Every switch is an sg13_lv_nmos driven by a gate driver whose output devices turn on softly and engage a section slightly ahead of the release of another. The drivers run from vgh, which a replica loop regulates so that a replica switch's on-resistance equals that of an rppd strip, with 9.4 pF of decoupling inside the loop, so every switch's Ron follows the sections' own resistors over the corners. The chain sits at 0 V DC, held there by a 20 kOhm bleed resistor on rfin, and it is drawn as one hard core.

The driver is an NMOS common-source stage with a PMOS current-source load and an rppd feedback resistor of about 238 Ohm, matched toward 50 Ohm by a 1.3 nH series coil ahead of it. Its bias is a Vgs over R reference at a quarter of the driver's current density, mirrored to the load through a 4.7 pF gate filter, with a level-sensed start-up device, a nulling resistor in its compensation and a power-down switch.

## 2 Ports

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 Ohm, 0 V DC or AC coupled |
| rfout | output | RF output into 50 Ohm, AC coupled inside |
| vdd, vss | supply | 1.08 to 1.32 V, one domain for analog and logic |
| clk | input | sequencer clock, 100 MHz nominal, must keep running during power-down |
| rst_n | input | asynchronous reset, active low, which must be held low for at least 9 periods of a running clk after power-up (section 3) |
| en | input | 1 wakes the channel, 0 mutes and powers it down |
| code[5:0] | input | attenuation in 0.5 dB steps, bit 5 is 16 dB |
| ready | output | high once the code is applied after wake-up |

## 3 Operation

The sequencer follows the synchronised level of en. From OFF it raises bias_en and keeps the attenuator muted (all bits engaged) for 10 clocks while the bias settles, then copies code to the sections on every clock and raises ready. When en falls it mutes at once, keeps the bias for 8 more clocks, and returns to OFF. In OFF a clock gate stops every flop but the two synchroniser flops of en, so clk must keep running during power-down, or a falling en is never seen and the bias stays on.

The sequencer's timing is given in the following table, in periods of clk.

| Event | Clocks |
|---|---|
| en rising to bias_en | 2 to 3 |
| bias_en to code applied and ready | 10 (SETTLE_CYCLES) |
| en falling to mute | 2 to 3 |
| mute to bias_en falling | 8 (MUTE_CYCLES) |
| rst_n low to mute | asynchronous |
| rst_n low to bias_en falling | 8 to 9 |

The bias and the Ron loop start together with bias_en, and both settle within the 100 ns of SETTLE_CYCLES at the five corners (the Ron loop in 55 to 94 ns, run C9).

A low level on rst_n mutes the attenuator at once and clears bias_en 8 to 9 clocks later through the clocked path, so the switches have reached mute long before the driver loses its bias. In the wake bench, rst_n falls with the channel on, and bias_en falls 85.1 ns after it, so the lead of mute over the bias is at least 80.9 ns at every corner (rows reset_order and reset_hold, run C9). After reset the sequencer is in OFF, and it follows en again from there. After power-up, rst_n must be held low for at least 9 periods of a running clk, because the state, count and bias_en flops have no reset. A reset without clock edges, or none, can leave the channel biased in OFF until en first rises.

The code is sampled on the rising edge of clk. At the macro's pins it must be stable from 0.18 ns before to 0.33 ns after that edge, the worst of the routed sequencer's slow and fast corners with a 5 % derate and the constraint's clock uncertainty (seq_flow, code_setup_ns and code_hold_ns, run C9). A bus sampled while it moves applies a code that nobody asked for.

While the channel is on, a new code reaches every section on one clock edge. The gate drivers engage a section about 0.35 ns ahead of the release of another at tt, and every gate has the same RC of about 1.6 ns at tt, set by rppd gate resistors that hold it within about 10 % over the corners. The output envelope passes between the two settled levels with an excursion of 2.0 dB at tt, 3.5 dB at ss_cold, 3.0 dB at ss_hot, 2.0 dB at ff_hot and 2.8 dB at ss_cold_bcs, and settles within 0.1 dB in 16.5 to 18.6 ns (glitch bench, run C9). The settling meets the row glitch_settle (20 ns), and the excursion misses the row glitch (1 dB), which section 6 lists. The envelope through the 16 dB carry at tt is plotted below, on the gate drive of run C6 (the glitch bench on those cells at tt, 4.9 dB above the band) and on the present one (run C9, about 2 dB below the band).

![Envelope through code 31 to 32 at tt](glitch_31_32.png)

The clk pin drives the clock gate and the two synchroniser flops directly, with about 6.5 fF of routed wire. Charging that wire costs the clock driver about 0.86 uA at 1.32 V and 100 MHz, which is outside the macro's supply current.

## 4 Characteristics

Every figure of this section is from run C9 (section 8) unless it names another run. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with passives at their matching speed corner, and the fifth corner ss_cold_bcs (1.08 V, -40 C, slow transistors with best-case passives). The tables were generated by `python3 -m ocatten.tables` from the run's spec/values.csv. Every channel figure is simulated on the extracted section chain, with each switch's parallel fingers merged into one instance of m fingers, which the kit's model multiplies exactly, and each poly resistor's capacitance counted once: the extracted heads and metal on its terminals and its floating body split between its ends, with the kit's model capacitance set to zero. signoff's Netlist column reads schematic whenever any block of a run is a schematic, so it says schematic for the channel rows too.

### 4.1 Drawn section chain

The extracted core alone, with its coils, its series gates at vgh from the Ron loop and its shunt gates at vss through resistors, and 50 Ohm ports, is given below.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_cold_bcs | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| chain_il | max 6 | 3.801 | 3.991 | 4.072 | 3.605 |  | dB | layout |

### 4.2 Channel

The driver, the bias, the Ron loop, the gate drivers and the coils are not drawn, so the benches give them the parasitics that a drawn driver will have. The model is given in the following table.

| Part | Model |
|---|---|
| MIM capacitors of the driver | the kit's cap_rfcmim, in units no larger than the 75 um sides to which the kit fitted it, bottom plate and substrate to vss |
| Driver supply | 50 pH in each of vss and vdd back to the macro's rails, with 14.7 pF of local decoupling in series with about 14 Ohm |
| Coils | L with its series resistance (Q of 10 at 2.4 GHz for a 10 um track, more squares for a narrower one), winding capacitance across the ends and substrate capacitance split between the ends, from a hollow square spiral of TopMetal2 at a 2 um gap and the kit's extraction figures (3.23 aF/um2 and 31.2 aF/um to substrate, cells/coil.sp) |
| Phase coils | 0.549 and 2.944 nH of 3 um track, 48 and 96 fF to substrate in all |
| Driver input coil | 1.3 nH of 10 um track, 111 fF to substrate in all |
| Wiring | estimated loads (the kit's cparasitic) on the driver, bias, Ron loop and gate-driver nodes |

The following table gives every locked row and every row of the project's own. Mismatch rows give the worst of their fixed-seed samples (50 at each of their corners, or 30 for ron_sigma, whose figure is the sigma over the samples), and mc_monotonic and mc_monotonic_bcs are the smallest step between adjacent codes at 2.4 GHz. An empty cell is a corner that the row does not ask for. The model's rows (model_agreement, model_phase) and the sequencer's (logic_bench to flow_violations) are described in sections 4.3 and 5.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_cold_bcs | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| chain_il | max 6 | 3.801 | 3.99 | 4.071 | 3.606 | 3.639 | dB | schematic |
| channel_gain | min 2 | 4.692 | 4.984 | 3.617 | 3.898 | 4.769 | dB | schematic |
| rms_amplitude | max 0.5 | 0.3123 | 0.2548 | 0.2871 | 0.4043 | 0.3668 | dB | schematic |
| rms_phase | max 5 | 3.153 | 3.072 | 3.438 | 3.576 | 3.612 | deg | schematic |
| mc_monotonic | min 0 |  | 0.2204 |  |  |  | dB | schematic |
| mc_bit_error | max 0.3 |  | 0.1678 |  |  |  | dB | schematic |
| wake_time | max 300 | 132.2 | 133.6 | 133.2 | 130.7 | 132.3 | ns | schematic |
| powerdown_current | max 20 |  |  |  | 7.192 |  | uA | schematic |
| active_power | max 21 | 20.36 |  |  |  |  | mW | schematic |
| s11 | max -10 (stretch) | -7.104 | -6.599 | -6.481 | -7.721 | -7.634 | dB | schematic |
| s22 | max -10 (stretch) | -6.748 | -6.627 | -6.81 | -6.851 | -5.919 | dB | schematic |
| p1db | min -6 (stretch) | -5.939 | -5.841 | -5.574 | -6.596 | -5.695 | dBm | schematic |
| function_tt | max 1 | 0.1403 |  |  |  |  | dB | schematic |
| function | max 1 | 0.1403 | 0.123 | 0.3105 | 0.2266 | 0.3034 | dB | schematic |
| amp_stability | min 1 | 1.119 | 1.116 | 1.114 | 1.128 | 1.136 |  | schematic |
| bias_start | max 100 | 45.82 | 74.92 | 55.56 | 26.12 | 45.22 | ns | schematic |
| model_agreement | max 0.5 | 0.00327 | 0.002528 | 0.003261 | 0.00411 | 0.0005462 | dB | schematic |
| logic_bench | max 0 | 0 |  |  |  |  |  | configured |
| logic_reset | max 0 | 0 |  |  |  |  |  | configured |
| flow_setup | min 0 | 6.847 |  |  |  |  | ns | configured |
| flow_hold | min 0 | 0.1446 |  |  |  |  | ns | configured |
| flow_violations | max 0 | 0 |  |  |  |  |  | configured |
| glitch | max 1 | 2.04 | 3.473 | 3.039 | 1.957 | 2.764 | dB | schematic |
| glitch_settle | max 20 | 17.4 | 18.65 | 17.82 | 16.49 | 17.36 | ns | schematic |
| mc_monotonic_bcs | min 0 |  |  |  |  | 0.2469 | dB | schematic |
| mc_ron_error | max 3 |  | 5.759 |  |  | 6.423 | % | schematic |
| mc_bit_error_bcs | max 0.3 |  |  |  |  | 0.2347 | dB | schematic |
| src_match | min 0.2 | 0.1577 | 0.1884 | 0.1057 | 0.07706 | 0.1284 |  | schematic |
| gain_margin | min 3 | 4.692 | 4.984 | 3.617 | 3.898 | 4.769 | dB | schematic |
| amp_margin | min 1.1 | 1.119 | 1.116 | 1.114 | 1.128 | 1.136 |  | schematic |
| bias_margin | min 45 | 86.44 | 106.4 | 82.21 | 64.15 | 90.82 | deg | schematic |
| ron_margin | min 45 | 65.91 | 72.28 | 77.46 | 66.28 | 68.73 | deg | schematic |
| ron_error | max 3 | 0.06171 | 0.7361 | 0.4054 | 0.3563 | 1.079 | % | schematic |
| ron_sigma | max 3 |  |  |  |  | 2.018 | % | schematic |
| ron_start | max 100 | 55.41 | 92.41 | 62.04 | 66.73 | 93.6 | ns | schematic |
| ron_droop | max 5 | 3.312 | 2.998 | 3.865 | 3.875 | 4.261 | % | schematic |
| ron_recover | max 20 | 11.52 | 14.99 | 16.91 | 5.189 | 17.9 | ns | schematic |
| reset_order | min 0 | 81.66 | 80.92 | 81.3 | 82.16 | 81.65 | ns | schematic |
| reset_hold | min 80 | 85.13 | 85.13 | 85.13 | 85.12 | 85.12 | ns | schematic |
| model_phase | max 5 | 3.082 | 3.019 | 3.366 | 3.489 | 3.541 | deg | schematic |

The reference-state gain of the channel at three frequencies, and the RMS errors over the 63 non-reference states from a source of reflection 0.2 at its worst of eight phases, from the same states runs, are given in the following table. The largest source reflection that holds 0.5 dB and 5 deg is the row src_match above, 0.08 to 0.19 over the corners, so the channel needs a source better than about -23 dB of return loss to meet its accuracy.

| Corner | 1 GHz (dB) | 2.4 GHz (dB) | 4 GHz (dB) | RMS amplitude at 0.2 (dB) | RMS phase at 0.2 (deg) |
|---|---|---|---|---|---|
| tt | 7.61 | 6.27 | 4.69 | 0.554 | 5.31 |
| ss_cold | 8.04 | 6.64 | 4.98 | 0.480 | 5.13 |
| ss_hot | 6.99 | 5.39 | 3.62 | 0.698 | 5.91 |
| ff_hot | 6.60 | 5.35 | 3.90 | 0.662 | 5.70 |
| ss_cold_bcs | 7.09 | 6.10 | 4.77 | 0.600 | 5.28 |

The relative attenuation and phase of all 64 states at tt, with the RMS errors over the 63 non-reference states, are plotted below (the states run at tt in run C9, drawn by `python3 -m ocatten.plots`). The channel is not monotonic at the low end of the band. With no mismatch the step from code 47 to 48, where the 8 dB bit engages as the 4, 2, 1 and 0.5 dB bits release, is negative at 1 GHz at tt, ss_hot and ff_hot (run C11, section 8).

![All 64 states at tt, extracted core](states_tt.png)

### 4.3 Model

The Verilog-A model (model/ocatten.va, compiled by OpenVAF) has the ports of the channel. Its reference path is a coupling high-pass, a second-order low-pass with one zero and a first-order all-pass with gain G_ref. Each bit adds its own section (a biquad followed by a first-order shelf) that a tanh of that bit's control blends in, so the model carries each bit's own amplitude and phase against frequency. The output passes through Vsat tanh(v/Vsat), and the wake-up is an internal RC node driven by bias_en. The model bench fits every parameter at each corner from its own transistor runs of the channel with the extracted core (64 states at 16 frequencies from 1 to 4 GHz, a power sweep at 2.4 GHz and the bias start), then runs the model over the same grid. Its fit to the transistors is given in the following table.

| Corner | Gain at 2.4 GHz, model (dB) | Transistors (dB) | RMS amplitude, model (dB) | Transistors (dB) | RMS phase, model (deg) | Transistors (deg) | P1dB, model (dBm) | Transistors (dBm) | Vsat (V) | Wake constant (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.264 | 6.267 | 0.312 | 0.312 | 3.08 | 3.15 | -5.96 | -5.93 | 0.457 | 19.9 |
| ss_cold | 6.640 | 6.642 | 0.252 | 0.255 | 3.02 | 3.07 | -5.90 | -5.85 | 0.482 | 32.5 |
| ss_hot | 5.396 | 5.393 | 0.267 | 0.287 | 3.37 | 3.44 | -5.66 | -5.58 | 0.431 | 24.1 |
| ff_hot | 5.346 | 5.350 | 0.408 | 0.404 | 3.49 | 3.58 | -6.69 | -6.58 | 0.382 | 11.3 |
| ss_cold_bcs | 6.103 | 6.104 | 0.372 | 0.367 | 3.54 | 3.61 | -5.77 | -5.69 | 0.461 | 19.6 |

The fine-grid sweep (`make model-grid`, runs/model_grid.txt) and the temperature sweep (`make model-temp`, runs/model_temp.txt) are records of the circuits of run C6, made at commit 5d9b438, and they were not rerun on the present circuits. Their plots are kept with that label.

![Model gain of the 64 states at tt, circuits of run C6](model_grid.png)

![Model against temperature at tt, circuits of run C6](model_temp.png)

### 4.4 Mismatch records

Run C9 drew 50 fixed-seed mismatch samples at ss_cold and at ss_cold_bcs. The largest bit error was 0.168 and 0.235 dB and the smallest step 0.220 and 0.247 dB, so every sample is monotonic at 2.4 GHz and every bit is within 0.3 dB of its weight there. The replica's Ron error in those 100 samples has a mean of -1.28 % and a sigma of 2.09 %, and 21 samples lie beyond 3 %, at worst 6.42 % (row mc_ron_error, section 6). The Ron loop's own mismatch gives 2.02 % Ron sigma over 30 samples at ss_cold_bcs (row ron_sigma). The gate resistors added mismatch draws, so these samples are not the draws of run C8. `make mc50-bcs` at commit adc9077, on the circuits of run C9, wrote the same 50 samples at ss_cold_bcs into runs/mc_bits_bcs_50.txt. The 300-sample record of run M3 (runs/mc_bits_300.txt) belongs to the circuits of run C6, and its rerun on the present circuits was stopped when the gate resistors changed.

### 4.5 Corner crossings

Each block's shortest bench and the glitch bench were run once with no mismatch at every crossing that the specification's ranges allow and the five corners do not pair, on the extracted core, by `make crossings` (run X4, runs/crossings.txt, on 2026-12-24 at commit f129695, whose circuits are those of run C9). The worst figure of each bench at each crossing is given below, where Bit error is the largest nominal bit error at 2.4 GHz.

| Crossing | Chain loss (dB) | Gain (dB) | RMS amplitude (dB) | RMS phase (deg) | Bit error (dB) | Driver S11 (dB) | Driver mu | Bias margin (deg) | Ron margin (deg) | Ron error (%) | Ron start (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 3.639 | 4.769 | 0.3668 | 3.612 | 0.147 | -12.17 | 1.136 | 90.82 | 68.72 | 1.079 | 93.6 |
| ss_hot_bcs | 3.69 | 3.498 | 0.4236 | 3.927 | 0.09412 | -14.55 | 1.137 | 78.21 | 88.1 | 1.955 | 97.96 |
| ff_cold_bcs | 3.555 | 5.328 | 0.3659 | 3.299 | 0.08637 | -12.92 | 1.127 | 89.61 | 48.07 | 0.545 | 75.38 |
| ff_cold_wcs | 3.909 | 4.883 | 0.2359 | 2.837 | 0.08345 | -13.61 | 1.108 | 99.87 | 57 | 1.051 | 89.31 |
| ff_hot_lowv_wcs | 3.959 | 3.216 | 0.3391 | 3.183 | 0.2273 | -12.76 | 1.109 | 72.54 | 75.17 | 0.3964 | 71.18 |
| ss_cold_highv_wcs | 4.007 | 5.434 | 0.2437 | 2.958 | 0.075 | -14.3 | 1.11 | 116.2 | 52.82 | 0.133 | 49.94 |
| tt_bcs | 3.623 | 4.843 | 0.3813 | 3.499 | 0.07443 | -14.04 | 1.13 | 80.47 | 65.56 | 0.09768 | 49.17 |
| tt_wcs | 3.978 | 4.474 | 0.2576 | 3.065 | 0.1208 | -14.67 | 1.11 | 91.03 | 66.22 | 0.2195 | 60.26 |

Every row of the specification holds at every crossing, and the channel gain is 3.22 dB or more. The Ron loop's droop reaches 6.05 % at ss_hot_bcs, where vgh sits close to the supply and its shift source runs out of headroom, and its recovery takes 31.3 ns at ff_cold_wcs. The glitch bench gives 1.51 to 3.67 dB of excursion and settles within 16.6 to 18.6 ns, and the 16 dB bit reads 0.23 dB heavy with no mismatch at ff_hot_lowv_wcs.

## 5 Sequencer

The self-checking Icarus testbench (rtl/seq_tb.sv, run by `make seq-rtl` and by the seq_rtl bench) compares the sequencer with a reference model on every clock. From every state it applies en low for 1 to 11 clocks, en high for 1 to 13 clocks and rst_n pulses with en held high, with code changing while ON, and asserts that ready implies bias_en, that the code is applied only after a whole settle, that ready follows within 14 clocks of en staying high and bias_en falls within 11 clocks of en staying low, and that bias_en never falls within MUTE_CYCLES clocks of mute. The reset test starts with every flop unknown and holds rst_n for 11 clocks. In run C6 it ran 864 cases over 37861 clocks with no failure and no unknown output. Runs C8 and C9, with the same sequencer, gave no failure and no unknown output.

The sequencer is placed and routed by the PDK's stock OpenROAD flow (flow/run_flow.sh) and timed by OpenSTA at the slow and fast Liberty corners with a 5 % derate. Its results in run C9 are given in the following table.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| Setup slack (ns) | 6.847 | 7.397 | 6.847 |
| Hold slack (ns) | 0.411 | 0.145 | 0.145 |
| Routing DRC violations, unrouted nets, antenna violations | | | 0, 0, 0 |
| Code setup to clk at the pins (ns) | | | 0.182 |
| Code hold after clk at the pins (ns) | | | 0.326 |
| Cells, cell area | | | 88 cells, 1428 um2 |
| Core and die | | | 57.6 by 56.7 um core, 93.1 by 95.8 um die |

The clock tree is built on the gated clock alone, so clk drives only the clock gate and the two synchroniser flops, and no buffer toggles in power-down. The power bench simulates the routed netlist of kit cells at transistor level with the routed wire capacitance of every net (172 fF in all, 21 fF on the gated clock nets).

## 6 Unmet targets

The following rows of the project's own and design targets are not met, and each stands in signoff/pending with its attempts, which doc/failures.md records. Every row of the specification is met at the five corners.

| Item | Target | Best figure | Recorded attempts |
|---|---|---|---|
| Source match (src_match) | 0.2 | 0.077 at ff_hot, 0.19 at ss_cold | 3 |
| Code-change envelope (glitch) | 1 dB | 1.96 dB at ff_hot, 3.47 dB at ss_cold | 7 (items 46, 50 and 52) |
| Ron error of single mismatch samples (mc_ron_error) | 3 % | 6.42 %, 21 of 100 samples beyond 3 % | 3 |
| Driver gain at 4 GHz | 11 dB at tt, 9.5 dB worst | 8.2 dB at tt, 6.8 dB worst (crossing) | 3 |
| Bit error with no mismatch | 0.10 dB | 0.14 dB on the 4 dB bit at ss_cold_bcs | 3 |
| Bit weight change, bcs to wcs sheet | 0.05 dB | 0.09 dB on the 1 dB shunt bit | 3 |
| RMS amplitude with Ron unheld (sizer) | 0.3 dB at 0.7 and 1.5 times typical Ron | 0.77 dB, so Ron is held by the replica loop | 3 |
| S11, S22 (stretch) | -10 dB | -7.72 and -6.85 dB | 3 each |
| Input P1dB (stretch) | -6 dBm | -6.60 dBm at ff_hot | stretch row |
| Clean-clone CI time | 30 minutes | 60.0 minutes (run C9) | 3 (item 48) |

The source match is limited first by the RMS phase error that the channel already has from 50 Ohm (3.1 to 3.7 deg), and then by the spread of the driver's input impedance, which the shunt bits on rfout weigh. A driver with its input resistance at 35 to 52 Ohm met the gain margin but moved the shunt bits by up to 0.65 dB RMS, so it was not kept (doc/failures.md item 45). The glitch is set by the 16 dB carry, whose error takes both signs for any engaging lead (item 46). With rhigh gate resistors the settling tail at ss_cold was the 16 dB section's own gate RC, stretched to about 2.8 ns there, and every faster driver edge raised the glitch (item 50). rppd gate resistors hold the RC over the corners, which met glitch_settle and took the worst excursion from 5.74 to 3.47 dB, now at ss_cold, where the 16 dB bit engages early against a lead tuned at tt (item 52). The Ron errors beyond 3 % are the replica loop's own mismatch, mostly its four replica fingers, loads and pair. A loop with 32 separate replica fingers and twice the sense voltage halved the spread but started too slowly (item 51). The output match that reaches -10 dB on the driver alone costs the channel its gain margin or moves the driver's input impedance at 4 GHz (item 49).

The chain loss (4.07 dB at worst against the 4.5 dB target) and the channel gain (3.62 dB at worst) are met, and the gain holds the 3 dB margin of row gain_margin at every corner.

## 7 Area

The area of each part of the macro is given in the following table. The section chain is measured from its drawn layout and the sequencer from its routed block, while the driver, bias, Ron loop, gate drivers and the three coils are not drawn and are estimated by `python3 -m ocatten.area` from their netlists. That estimate gives each device its footprint with an allowance for contacts and spacing and doubles a block's sum for routing, and it sizes each coil as a hollow square spiral of its own track width by the modified Wheeler formula, with 20 um of clearance around it. The total is a sum of the parts with no floor plan.

| Part | Area (um2) | Source |
|---|---|---|
| Section chain (att_chain) | 30107 | measured, LVS of run C9 |
| Sequencer | 8917 | routed block (57.6 by 56.7 um core in a 93.1 by 95.8 um die, set by the power grid), run C9 |
| Driver (drv_amp) | 99267 | estimate, most of it the MIM coupling and decoupling capacitors |
| Bias | 3584 | estimate |
| Ron loop | 24198 | estimate |
| Gate drivers (6) | 5386 | estimate at the subcircuit's default sizes, most of it the rppd strips of the soft-on RC |
| 8 dB coil, 0.549 nH, 3 um track | 8696 | estimate |
| 16 dB coil, 2.944 nH, 3 um track | 17898 | estimate |
| Driver input coil, 1.3 nH, 10 um track | 27916 | estimate |
| Total | 225969 | sum, mostly estimated |

The layout of the section chain, drawn by layout/att_chain.tcl, is shown below (signal from rfin at the left to rfout at the right, coil ports at the top, gate lines at the bottom).

![Section chain layout](att_chain.png)

## 8 What was run

Run C9 made every figure of sections 4.1 to 4.4 and 5 unless they name another run: `bash .ci/run` in a fresh clone with an empty HOME on 2026-12-24 at commit f129695, which built the model, the sequencer's views and its routed block from source, ran the 192 tests, and ran both configurations of signoff/ whole at the five corners in 60.0 minutes on 8 cores. That covers 50 fixed-seed mismatch samples at ss_cold and at ss_cold_bcs, 30 samples of the Ron loop at ss_cold_bcs, the model bench and the glitch bench at every corner, the sequencer's testbench and route checks, and the four planted faults, which were all caught. Its verdicts were SIGNOFF PASS for att_chain and SIGNOFF OPEN for ocatten, whose failing rows (src_match, glitch and mc_ron_error) all stand in signoff/pending. The commits after it change records, documents and the reasons in signoff/pending only. Run C10, the same command at commit a45bda2, gave the same verdicts and figures in 49.8 minutes, and run C11 at commit 31013ce did so in 64.2 minutes. The states runs of run C11 give the step from code 47 to 48 at 1 GHz as -0.093, -0.263 and -0.194 dB at tt, ss_hot and ff_hot, and +0.037 and +0.229 dB at ss_cold and ss_cold_bcs, and every step is positive at 2.4 GHz.

signoff noted that some operating points of the states, mc_bits, wake, function, glitch and ron_loop benches converged only through ngspice's transient fallback. The mc_bits samples reached that way have Ron errors within the spread of the others (section 4.4).

Every other figure names its bench and corner, run by `signoff sim` with no mismatch while the circuits were designed (doc/failures.md items 39 to 52). The glitch bench on the gate drive of run C6 ran at tt on those cells, and its envelope is the earlier curve of section 3.

Run X4 (`make crossings` at commit f129695, circuits of run C9) made section 4.5, and `make mc50-bcs` at commit adc9077 (same circuits) wrote runs/mc_bits_bcs_50.txt. Not run on the present circuits: the 300-sample mismatch record, the model's fine-grid and temperature records, noise, the channel's transients with the model in place of the transistors, a layout of the driver, bias, Ron loop, gate drivers and coils, whose areas are estimates, and a gate-level simulation of the routed sequencer outside the power bench.
