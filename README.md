# ocatten

ocatten is a hard macro for the transmit channel of a beamforming radio on IHP SG13G2. A 6-bit passive step attenuator (0.5 dB LSB, 31.5 dB range) is followed by a resistive shunt-feedback driver, and both work from one 1.08 to 1.32 V supply over -40 to 85 C and 1 to 4 GHz. Between bursts the channel is powered down and muted by a SystemVerilog sequencer, which brings it back within 300 ns.

## 1 Design

The sections are placed in the order 8, 2, 16, 4, 1, 0.5 dB, so the large Pi bits see the source and the small T bits face the driver. The 8 and 16 dB Pi sections carry a series coil that equalises the insertion phase of both states, and a third coil of 1.3 nH matches the driver's input. All three are lumped models with a Q of 10, outside the drawn core.

```
          +------------------------- att_chain (drawn core) ---------------------------+
 rfin --+-| pi8 |--n8--| t2 |--n2--| pi16 |--n16--| t4 |--n4--| t1 |--n1--| t0p5 |--|-- chain --[1.3 nH]--+
        | +--|-------------------------|-------------------------------------------+                  |
    rbleed  l8-[coil]-n8           l16-[coil]-n16                                                        |
                                                                                                         v
 code[5:0] --+                                 +-- vgh --> gate_drv x6 --gs/gp[5:0]--> switch gates
 en, clk --> sequencer --att[5:0]--------------+
 rst_n ---+      |                        ron_loop (replica switch against an rppd strip)
                 +--bias_en--> bias (Vgs over R) --vbp--> drv_amp (NMOS CS, PMOS load, Rf) --[Cout]--> rfout
```

Every block is one hand-written SPICE subcircuit in cells/, and the sequencer is in rtl/. The switches' on-resistance would move 0.7 to 1.5 times over the corners, which no resistor values can cancel, so the gate drivers' high level vgh comes from a replica loop that holds a replica switch's Ron at that of an rppd strip (1100 Ohm um on the typical sheet). In power-down vgh returns to vdd, so mute holds. The sizer (ocatten/sizer.py) solves every section from the switched T and Pi equations with switch figures per micron from a drawn and extracted switch (ocatten/kitbench.py, layout/switch.tcl), models each rppd as a body that follows the sheet and fixed heads, and refines all sections together in the chain into the driver's input at every corner and crossing. The section chain is drawn in Magic by layout/att_chain.tcl, which reads every size from the cell netlists, so the layout follows the schematic (doc/att_chain.png).

## 2 Results

Every figure below is from run C2, `bash .ci/run` in a fresh clone with an empty HOME on 2026-12-23 at commit 9416a77, which ran the three configurations of signoff/ whole. Its verdicts were SIGNOFF PASS for att_chain, SIGNOFF PASS for ocatten_core, SIGNOFF OPEN for ocatten. The rows of the specification are locked in signoff/ocatten.limits.toml and signoff/att_chain.limits.toml.

The specification judges the chain's loss, the channel's gain, the RMS errors and the return losses on the extracted core. signoff simulates that core finger by finger, which made one wake run take about an hour, so signoff/ocatten.toml holds every locked row on the schematic (with the kit's junction areas and estimated wire loads on the blocks that are not drawn) and signoff/ocatten_core.toml repeats the extracted-core rows with the same figures and limits. The sections are sized for the drawn switch, whose off capacitance is twice the model's, so the locked RMS phase row misses on the schematic and is met on the extracted core. This is listed in signoff/pending with its reason.

The drawn core, extracted (signoff/att_chain.toml), is given in the following table. DRC gave no error and LVS matched, and the open-via layout fault was caught by LVS. The core measures 26517 um2.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_cold_bcs | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| chain_il | max 6 | 4.335 | 4.652 | 5.037 | 4.296 |  | dB | layout |

The channel with the extracted core (signoff/ocatten_core.toml) is given in the following table. The planted gate-drive fault was caught by core_rms_amplitude. signoff's Netlist column reads schematic whenever any block of a run is a schematic, so it says schematic here, where the section chain is extracted and the driver, bias, Ron loop and gate drivers are schematics. The chain bench of this configuration runs the gate drivers on vgh, while the analog configuration's bench above holds the gates at vdd, which gives a lower Ron and less loss.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_cold_bcs | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| core_chain_il | max 6 | 5.184 | 5.409 | 5.552 | 4.973 | 4.979 | dB | schematic |
| core_channel_gain | min 2 | 3.301 | 3.446 | 2.109 | 2.613 | 3.23 | dB | schematic |
| core_rms_amplitude | max 0.5 | 0.2642 | 0.2621 | 0.4303 | 0.2542 | 0.2648 | dB | schematic |
| core_rms_phase | max 5 | 2.487 | 2.427 | 2.582 | 2.919 | 3.143 | deg | schematic |
| core_s11 | max -10 (stretch) | -7.498 | -7.479 | -7.086 | -7.484 | -7.789 | dB | schematic |
| core_s22 | max -10 (stretch) | -8.203 | -8.084 | -8.461 | -8.268 | -6.896 | dB | schematic |
| core_bit_error | max 0.3 |  | 0.1785 |  |  | 0.06972 | dB | schematic |

Every locked row and every row of the project's own on the schematic (signoff/ocatten.toml) is given in the following table. Mismatch rows give the worst of their 50 samples. An empty cell is a corner that the row does not ask for, and a row with no figure is a part not built yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_cold_bcs | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| chain_il | max 6 | 3.804 | 3.978 | 4.111 | 3.651 | 3.617 | dB | schematic |
| channel_gain | min 2 | 4.387 | 4.54 | 3.371 | 3.673 | 4.162 | dB | schematic |
| rms_amplitude | max 0.5 | 0.2532 | 0.2457 | 0.1762 | 0.3285 | 0.4278 | dB | schematic |
| rms_phase | max 5 | 7.599 | 7.451 | 7.311 | 7.967 | 8.605 | deg | schematic |
| mc_monotonic | min 0 |  | 0.0405 |  |  |  | dB | schematic |
| mc_bit_error | max 0.3 |  | 0.4058 |  |  |  | dB | schematic |
| wake_time | max 300 | 131.7 | 134.8 | 132.5 | 129.6 | 131.6 | ns | schematic |
| powerdown_current | max 20 |  |  |  | 6.405 |  | uA | schematic |
| active_power | max 21 | 18.63 |  |  |  |  | mW | schematic |
| s11 | max -10 (stretch) | -9.724 | -9.373 | -8.441 | -10.15 | -10.75 | dB | schematic |
| s22 | max -10 (stretch) | -7.9 | -7.824 | -8.347 | -7.929 | -6.6 | dB | schematic |
| p1db | min -6 (stretch) | -5.235 | -5.686 | -5.346 | -5.605 | -5.362 | dBm | schematic |
| function_tt | max 1 | 0.2046 |  |  |  |  | dB | schematic |
| function | max 1 | 0.2046 | 0.1253 | 0.1168 | 0.3057 | 0.4042 | dB | schematic |
| amp_stability | min 1 | 1.043 | 1.053 | 1.059 | 1.036 | 1.034 |  | schematic |
| bias_start | max 100 | 39.63 | 63.55 | 44.43 | 22.24 | 36.94 | ns | schematic |
| model_agreement | max 0.5 |  |  |  |  |  |  | not run |
| logic_bench | max 0 |  |  |  |  |  |  | not run |
| logic_reset | max 0 |  |  |  |  |  |  | not run |
| flow_setup | min 0 |  |  |  |  |  |  | not run |
| flow_hold | min 0 |  |  |  |  |  |  | not run |
| flow_violations | max 0 |  |  |  |  |  |  | not run |
| mc_monotonic_bcs | min 0 |  |  |  |  | 0.1003 | dB | schematic |
| mc_bit_error_bcs | max 0.3 |  |  |  |  | 0.5107 | dB | schematic |
| bias_margin | min 45 | 93.24 | 112.9 | 88.29 | 70.8 | 95.97 | deg | schematic |
| ron_margin | min 45 | 63.98 | 67.49 | 74.02 | 64.38 | 66.4 | deg | schematic |
| ron_error | max 3 | 0.1033 | 1.286 | 0.3435 | 1.007 | 1.33 | % | schematic |
| ron_start | max 100 | 87.21 | 57.62 | 90.29 | 109.2 | 64.45 | ns | schematic |

The corner crossings of process, supply, temperature and passives that the five corners do not pair were run on the extracted core by `make crossings` (run X1, runs/crossings.txt, on 2026-12-23 at commit 820756f, whose circuits are those of run C2). The channel gain misses 2 dB at two of them, and the Ron loop's start misses 100 ns at one. Their worst figures are given in the following table.

| Crossing | Chain loss (dB) | Gain (dB) | RMS amplitude (dB) | RMS phase (deg) | Bit error (dB) | Driver S11 (dB) | Driver mu | Bias margin (deg) | Ron margin (deg) | Ron error (%) | Ron start (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 4.979 | 3.23 | 0.2648 | 3.143 | 0.06972 | -13.22 | 1.034 | 95.97 | 66.4 | 1.33 | 64.45 |
| ss_hot_bcs | 5.116 | 1.95 | 0.2679 | 3.259 | 0.1688 | -16.89 | 1.037 | 84.19 | 74.35 | 0.4215 | 92.53 |
| ff_cold_bcs | 4.854 | 4.018 | 0.2642 | 2.85 | 0.07784 | -13.25 | 1.032 | 96.77 | 50.08 | 0.4243 | 78.67 |
| ff_cold_wcs | 5.278 | 3.51 | 0.2752 | 2.127 | 0.1882 | -14.59 | 1.052 | 106.2 | 56.45 | 0.4851 | 108.7 |
| ff_hot_lowv_wcs | 5.416 | 1.829 | 0.4604 | 2.267 | 0.3503 | -12.87 | 1.059 | 77.78 | 71.44 | 1.675 | 99.23 |
| ss_cold_highv_wcs | 5.408 | 3.996 | 0.2579 | 2.38 | 0.1783 | -14.99 | 1.05 | 125.8 | 55.13 | 1.356 | 85.1 |
| tt_bcs | 4.973 | 3.475 | 0.2589 | 2.992 | 0.09756 | -14.87 | 1.033 | 87.85 | 64.12 | 0.0874 | 82.52 |
| tt_wcs | 5.402 | 3.056 | 0.3431 | 2.302 | 0.2527 | -15.57 | 1.053 | 97.44 | 63.96 | 0.1134 | 90.97 |

The bit-error rows miss 0.3 dB over 50 mismatch samples (0.406 dB at ss_cold, 0.511 dB at ss_cold_bcs), because the Ron loop's own mismatch moves every switch's Ron together, and the Ron loop's start misses its 100 ns row at ff_hot. Every figure that is still unmet, and every part not built yet, stands in signoff/pending with its reason.

## 3 Use

The channel runs with its sequencer, the codes applied through the logic, by

    make sim

and the tests and the whole sign-off by

    make check

`make layout` draws the core into build/layout/att_chain.gds, `make size` reruns the kit bench on the drawn switch, the amp bench at every corner and crossing and the sizer against the extracted core, and `make crossings` writes runs/crossings.txt. `make mc300` (300 mismatch samples at ss_cold) and `make mc50-bcs` (50 at the fifth corner) are records too long for CI. Run M2, `make mc300` on 2026-12-23 at commit dd002eb with the circuits of run C2, gave a largest bit error of 0.587 dB (26 of 300 samples over 0.3 dB) and a smallest step of -0.152 dB (3 of 300 not monotonic), in runs/mc_bits_300.txt, and `make mc50-bcs` of the same commit repeats the CI figures at ss_cold_bcs in runs/mc_bits_bcs_50.txt.

The sign-off command `signoff` is a required tool, and it is not part of this repository. Only its last line SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The locked limits in signoff/ocatten.limits.toml and signoff/att_chain.limits.toml are copies of the specification's, and are never edited here.

The other tools are ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout with its Python module and the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with the packages of requirements.txt, which .ci/run installs.

## 4 Ports

The macro has the following ports.

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 Ohm, 0 V DC or AC coupled |
| rfout | output | RF output into 50 Ohm, AC coupled inside |
| vdd, vss | supply | 1.08 to 1.32 V, one domain for analog and logic |
| clk | input | sequencer clock, 100 MHz nominal, must keep running during power-down |
| rst_n | input | asynchronous reset, active low |
| en | input | 1 wakes the channel, 0 mutes and powers it down |
| code[5:0] | input | attenuation in 0.5 dB steps, bit 5 is 16 dB |
| ready | output | high once the code is applied after wake-up |
