# ocatten

ocatten is a hard macro for the transmit channel of a beamforming radio on IHP SG13G2. A 6-bit passive step attenuator (0.5 dB LSB, 31.5 dB range) is followed by a resistive shunt-feedback driver, and both work from one 1.08 to 1.32 V supply over -40 to 85 C and 1 to 4 GHz. Between bursts the channel is powered down and muted by a SystemVerilog sequencer, which brings it back within 300 ns.

## 1 Design

The sections are placed in the order 8, 2, 16, 4, 1, 0.5 dB, so the large Pi bits see the source. The 8 and 16 dB Pi sections carry a series coil of 3 um track that equalises the insertion phase of both states, the 2 and 4 dB bits are switched T sections, and the 0.5 and 1 dB bits are shunt-only sections on the chain's output, which keeps their series resistance out of the reference path. A third coil of 1.3 nH matches the driver's input. All three coils are lumped models outside the drawn core, with their winding and substrate capacitance (cells/coil.sp).

```
          +------------------------- att_chain (drawn core) -------------------------+
 rfin --+-| pi8 |--n8--| t2 |--n2--| pi16 |--n16--| t4 |--+-------+--------------------|-- chain --[1.3 nH]--+
        | +--|-------------------------|----------------   |       |                    |                     |
    rbleed  l8-[coil]-n8           l16-[coil]-n16       [s1 shunt] [s0p5 shunt]         |                     v
 code[5:0] --+                                 +-- vgh --> gate_drv x6 --gs/gp[5:0]--> switch gates
 en, clk --> sequencer --att[5:0]--------------+
 rst_n ---+      |                        ron_loop (regulates vgh, replica switch against rppd strips)
                 +--bias_en--> bias (Vgs over R) --vbp--> drv_amp (NMOS CS, PMOS load, Rf) --[Cout]--> rfout
```

Every block is one hand-written SPICE subcircuit in cells/, and the sequencer is in rtl/. The switches' on-resistance would move 0.7 to 1.5 times over the corners, which no resistor values can cancel, so the gate drivers' high level vgh is the regulated node of a replica loop that holds a replica switch's Ron at that of an rppd strip (1100 Ohm um on the typical sheet), decoupled by 9.4 pF inside the loop so that a code change draws its gate charge without pulling vgh far down. In power-down vgh returns to vdd, so mute holds. The gate drivers turn their output devices on through their own RC, and every section's gate resistor gives its gate a 1.5 ns RC, so the sections switch at one rate with the engaging edge slightly ahead. The sizer (ocatten/sizer.py) solves every section from the switched T, Pi and shunt equations with switch figures per micron from a drawn and extracted switch (ocatten/kitbench.py, layout/switch.tcl), models each rppd as a body that follows the sheet and fixed heads and each coil with its capacitance, refines all sections together in the chain into the driver's input at every corner and crossing, and reports the reference path's resistance and the distance between the states' input reflections. The section chain is drawn in Magic by layout/att_chain.tcl, which reads every size from the cell netlists, so the layout follows the schematic (doc/att_chain.png), and its extraction is written with each capacitance counted once (layout/merge_fingers.py).

## 2 Results

Every figure below is from run C6, `bash .ci/run` in a fresh clone with an empty HOME on 2026-12-23 at commit 978539d, which ran both configurations of signoff/ whole in 26.1 minutes on 8 cores. Its verdicts were SIGNOFF PASS for att_chain and SIGNOFF PASS for ocatten. The rows of the specification are locked in signoff/ocatten.limits.toml and signoff/att_chain.limits.toml. All four planted faults were caught: the open vias of the 16 dB shunt arms by LVS, the exchanged 1 and 2 dB gate drives by rms_amplitude, the exchanged coil values by the model's RMS phase (model_phase) and bias_en cleared with mute by the sequencer's testbench (logic_bench).

The drawn core, extracted (signoff/att_chain.toml, with the series gates at vgh from the Ron loop), is given in the following table. DRC gave no error and LVS matched. The core measures 26517 um2, and the whole macro an estimated 196286 um2 (doc/datasheet.md, section 7).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_cold_bcs | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| chain_il | max 6 | 5.183 | 5.429 | 5.544 | 4.954 |  | dB | layout |

Every row of signoff/ocatten.toml runs on the extracted section chain, with the driver, bias, Ron loop and gate drivers as schematics with the kit's junction areas and estimated wire loads. The extracted netlist has each switch's parallel fingers merged into one instance of m fingers (layout/merge_fingers.py), which the kit's model multiplies exactly, and KLU solves it. signoff's Netlist column reads schematic whenever any block of a run is a schematic, so it says schematic here too. Every locked row and every row of the project's own is given in the following table. Mismatch rows give the worst of their fixed-seed samples (50, or 30 for ron_sigma, whose figure is the sigma). An empty cell is a corner that the row does not ask for. The model rows compare the Verilog-A model, fitted at each corner to its own transistor runs, with those runs. The sequencer's rows come from its Icarus testbench and its routed block, at one corner (tt) because no corner bears on them.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ss_cold_bcs | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| chain_il | max 6 | 5.183 | 5.429 | 5.544 | 4.956 | 4.996 | dB | schematic |
| channel_gain | min 2 | 3.302 | 3.425 | 2.117 | 2.631 | 3.212 | dB | schematic |
| rms_amplitude | max 0.5 | 0.2444 | 0.2438 | 0.3625 | 0.3492 | 0.3027 | dB | schematic |
| rms_phase | max 5 | 2.3 | 2.243 | 2.43 | 2.738 | 2.916 | deg | schematic |
| mc_monotonic | min 0 |  | 0.3888 |  |  |  | dB | schematic |
| mc_bit_error | max 0.3 |  | 0.2158 |  |  |  | dB | schematic |
| wake_time | max 300 | 133.7 | 137.6 | 134.8 | 130.9 | 133.5 | ns | schematic |
| powerdown_current | max 20 |  |  |  | 6.617 |  | uA | schematic |
| active_power | max 21 | 18.69 |  |  |  |  | mW | schematic |
| s11 | max -10 (stretch) | -7.497 | -7.478 | -7.082 | -7.477 | -7.79 | dB | schematic |
| s22 | max -10 (stretch) | -8.202 | -8.089 | -8.459 | -8.261 | -6.893 | dB | schematic |
| p1db | min -6 (stretch) | -4.779 | -5.222 | -4.709 | -5.316 | -5.074 | dBm | schematic |
| function_tt | max 1 | 0.1415 |  |  |  |  | dB | schematic |
| function | max 1 | 0.1415 | 0.2512 | 0.3721 | 0.1263 | 0.09705 | dB | schematic |
| amp_stability | min 1 | 1.043 | 1.053 | 1.059 | 1.036 | 1.034 |  | schematic |
| bias_start | max 100 | 39.63 | 63.55 | 44.43 | 22.24 | 36.94 | ns | schematic |
| model_agreement | max 0.5 | 0.00608 | 0.005611 | 0.005705 | 0.002451 | 0.003695 | dB | schematic |
| logic_bench | max 0 | 0 |  |  |  |  |  | configured |
| logic_reset | max 0 | 0 |  |  |  |  |  | configured |
| flow_setup | min 0 | 6.847 |  |  |  |  | ns | configured |
| flow_hold | min 0 | 0.1446 |  |  |  |  | ns | configured |
| flow_violations | max 0 | 0 |  |  |  |  |  | configured |
| mc_monotonic_bcs | min 0 |  |  |  |  | 0.4226 | dB | schematic |
| mc_bit_error_bcs | max 0.3 |  |  |  |  | 0.1772 | dB | schematic |
| bias_margin | min 45 | 93.24 | 112.9 | 88.29 | 70.8 | 95.97 | deg | schematic |
| ron_margin | min 45 | 69.15 | 74.21 | 78.25 | 67.5 | 69.57 | deg | schematic |
| ron_error | max 3 | 0.1794 | 0.3207 | 0.07767 | 0.02832 | 0.4036 | % | schematic |
| ron_sigma | max 3 |  |  |  |  | 2.186 | % | schematic |
| ron_start | max 100 | 54.01 | 82.65 | 95.03 | 69.72 | 79.27 | ns | schematic |
| reset_order | min 0 | 82.9 | 82.21 | 82.72 | 83.34 | 83 | ns | schematic |
| reset_hold | min 80 | 85.12 | 85.13 | 85.13 | 85.12 | 85.13 | ns | schematic |
| model_phase | max 5 | 2.263 | 2.187 | 2.345 | 2.719 | 2.923 | deg | schematic |

The reference-state gain of the channel at three frequencies, from the same states runs, is given in the following table.

| Corner | 1 GHz (dB) | 2.4 GHz (dB) | 4 GHz (dB) |
|---|---|---|---|
| tt | 6.19 | 4.90 | 3.30 |
| ss_cold | 6.51 | 5.10 | 3.43 |
| ss_hot | 5.54 | 3.95 | 2.12 |
| ff_hot | 5.27 | 4.11 | 2.63 |
| ss_cold_bcs | 5.47 | 4.54 | 3.21 |

The corner crossings of process, supply, temperature and passives that the five corners do not pair were run by `make crossings` (run X2, runs/crossings.txt, on 2026-12-23 at commit cbe884d, whose circuits are those of run C6). Their worst figures are given in the following table. The channel gain misses 2 dB at two of them.

| Crossing | Chain loss (dB) | Gain (dB) | RMS amplitude (dB) | RMS phase (deg) | Bit error (dB) | Driver S11 (dB) | Driver mu | Bias margin (deg) | Ron margin (deg) | Ron error (%) | Ron start (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 4.996 | 3.212 | 0.3027 | 2.916 | 0.08242 | -13.22 | 1.034 | 95.97 | 69.57 | 0.4036 | 79.27 |
| ss_hot_bcs | 5.108 | 1.959 | 0.3259 | 3.067 | 0.1337 | -16.89 | 1.037 | 84.19 | 76.99 | 0.09153 | 94.11 |
| ff_cold_bcs | 4.857 | 4.014 | 0.3244 | 2.642 | 0.08477 | -13.25 | 1.032 | 96.77 | 51.07 | 0.2487 | 62.2 |
| ff_cold_wcs | 5.285 | 3.503 | 0.2392 | 1.983 | 0.1264 | -14.59 | 1.052 | 106.2 | 59.19 | 0.1644 | 74.38 |
| ff_hot_lowv_wcs | 5.389 | 1.857 | 0.3634 | 2.315 | 0.2191 | -12.87 | 1.059 | 77.78 | 76.58 | 0.2749 | 89.64 |
| ss_cold_highv_wcs | 5.425 | 3.978 | 0.2357 | 2.202 | 0.1228 | -14.99 | 1.05 | 125.8 | 59.14 | 0.5399 | 86.31 |
| tt_bcs | 4.971 | 3.477 | 0.328 | 2.79 | 0.09599 | -14.87 | 1.033 | 87.85 | 67.53 | 0.2061 | 52.09 |
| tt_wcs | 5.402 | 3.056 | 0.2914 | 2.15 | 0.1459 | -15.57 | 1.053 | 97.44 | 70.9 | 0.149 | 57.69 |

Every part of the specification is built. Every figure that is still unmet stands in signoff/pending with its reason and its recorded attempts, and doc/datasheet.md (section 6) lists them. Two of them, the chain loss and the channel gain at the two crossings, are not shown out of reach: shunt-only 0.5 and 1 dB bits met both on a hand-edited estimate of the extracted core (run A3, doc/failures.md item 38), and that form is not drawn yet.

## 3 Use

The channel runs with its sequencer, the codes applied through the logic, by

    make sim

and the tests and the whole sign-off by

    make check

`make build` compiles the model (build/model/ocatten.osdi), builds the sequencer's d_cosim view and kit-cell netlist, and runs the sequencer's OpenROAD flow into build/flow, whose routed netlist the power bench simulates. `make seq-rtl` runs the sequencer's self-checking testbench, `make touchstone CORNER=tt` writes the 64 states' S-parameters at one corner into build/touchstone/tt (generated, not committed), and `make model-grid` and `make model-temp` write the model's fine-grid and temperature records into runs/. `make layout` draws the core into build/layout/att_chain.gds and writes its extracted netlist with merged switch fingers (build/extracted/att_chain_m.spice), `make size` reruns the kit bench on the drawn switch, the amp bench at every corner and crossing and the sizer against the extracted core, `make size-cells` judges the committed cells on the same inputs without solving them, and `make crossings` writes runs/crossings.txt. `make mc300` (300 mismatch samples at ss_cold) and `make mc50-bcs` (50 at the fifth corner) are records too long for CI. Run M3, `make mc300` on 2026-12-23 at commit cbe884d with the circuits of run C6, gave a largest bit error of 0.224 dB and a smallest step of 0.386 dB over 300 samples, in runs/mc_bits_300.txt, and `make mc50-bcs` of the same commit gave 0.177 and 0.423 dB at ss_cold_bcs in runs/mc_bits_bcs_50.txt.

The sign-off command `signoff` is a required tool, and it is not part of this repository. Only its last line SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The locked limits in signoff/ocatten.limits.toml and signoff/att_chain.limits.toml are copies of the specification's, and are never edited here.

The other tools are ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Magic, Netgen, KLayout with its Python module and the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with the packages of requirements.txt, which .ci/run installs.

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
