# ocatten

ocatten is a hard macro for the transmit channel of a beamforming radio on IHP SG13G2. A 6-bit passive step attenuator (0.5 dB LSB, 31.5 dB range) is followed by a resistive shunt-feedback driver, and both work from one 1.08 to 1.32 V supply over -40 to 85 C and 1 to 4 GHz. Between bursts the channel is powered down and muted by a SystemVerilog sequencer, which brings it back within 300 ns.

## 1 Design

The sections are placed in the order 8, 2, 16, 4, 1, 0.5 dB, so the large Pi bits see the source and the small T bits face the driver. The 8 and 16 dB Pi sections carry a series coil (a lumped model with a Q of 10, outside the drawn core) that equalises the insertion phase of both states.

```
          +------------------------- att_chain (drawn core) ---------------------------+
 rfin --+-| pi8 |--n8--| t2 |--n2--| pi16 |--n16--| t4 |--n4--| t1 |--n1--| t0p5 |--|--+
        | +--|-------------------------|-------------------------------------------+  |
    rbleed  l8-[coil]-n8           l16-[coil]-n16                                     |
                                                                             [Cin]   |
 code[5:0] --+                                                                 |      |
 en, clk --> sequencer --att[5:0]--> gate_drv x6 --gs/gp[5:0]--> switch gates  |      |
 rst_n ---+      |                                                             v      |
                 +--bias_en--> bias (constant gm) --vbp--> drv_amp (NMOS CS, PMOS load, Rf) --[Cout]--> rfout
```

Every block is one hand-written SPICE subcircuit in cells/, and the sequencer is in rtl/. The sizer (ocatten/sizer.py) solves every section from the switched T and Pi equations, with switch figures per micron from a kit bench (ocatten/kitbench.py), and then refines all sections together in the chain into the driver's input impedance over the Ron spread of the corners.

## 2 Results

The table below gives every locked row at the typical corner, or at the one corner that the row asks for. Every figure is from the schematic with the kit's junction areas and estimated wire loads, since no block is drawn yet. All come from run S1: `signoff run signoff/ocatten.toml -j 8` on 2026-12-22 at commit dfc5931, whose verdict was SIGNOFF FAIL only because signoff/pending did not exist yet; every failed item was a row that is not built, and all of them now stand in signoff/pending. The driver's gain at 4 GHz is printed by the same run's amp bench beside mu. The corner figures of a sign-off run are in build/signoff/ocatten/spec/table.md after `make check`, and doc/datasheet.md gives all four corners of run S1.

| Row | What | Limit | Figure | Corner | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| chain_il | Section chain insertion loss, reference state, 1 to 4 GHz | at most 6 dB | 3.14 dB | tt | schematic | S1 | met |
| channel_gain | Channel gain, reference state, 1 to 4 GHz | at least 2 dB | 4.11 dB | tt | schematic | S1 | met |
| rms_amplitude | RMS amplitude error, 63 states, 1 to 4 GHz | at most 0.5 dB | 0.364 dB | tt | schematic | S1 | met |
| rms_phase | RMS phase error, 63 states, 1 to 4 GHz | at most 5 deg | 3.36 deg | tt | schematic | S1 | met |
| mc_monotonic | Smallest code step, 50 mismatch samples, 2.4 GHz | at least 0 dB | 0.301 dB | ss_cold | schematic | S1 | met |
| mc_bit_error | Largest absolute bit error, 50 mismatch samples, 2.4 GHz | at most 0.3 dB | 0.227 dB | ss_cold | schematic | S1 | met |
| wake_time | en to envelope within 0.5 dB of final, 2.4 GHz | at most 300 ns | 129.9 ns | tt | schematic | S1 | met |
| powerdown_current | Power-down supply current, sequencer as kit cells | at most 20 uA | 6.13 uA | ff_hot | schematic | S1 | met |
| active_power | Active power, reference state, sequencer as kit cells | at most 21 mW | 17.48 mW | tt | schematic | S1 | met |
| s11 | Input return loss, all states (stretch) | at most -10 dB | -4.90 dB | tt | schematic | S1 | missed, in pending |
| s22 | Output return loss, all states (stretch) | at most -10 dB | -12.10 dB | tt | schematic | S1 | met |
| p1db | Input P1dB, reference state, 2.4 GHz (stretch) | at least -6 dBm | -6.82 dBm | tt | schematic | S1 | missed, in pending |
| function_tt | Coded steps 0 to 63 through the sequencer, largest error | at most 1 dB | 0.232 dB | tt | schematic | S1 | met |
| function | The same at every corner | at most 1 dB | 0.232 dB | tt | schematic | S1 | met |
| amp_stability | Driver mu, 0.1 to 20 GHz (S21 at 4 GHz 8.66 dB) | at least 1 | 1.058 | tt | schematic | S1 | met |
| bias_start | Bias start from power-down to 90 % of driver current | at most 100 ns | 41.5 ns | tt | schematic | S1 | met |
| model_agreement | Model against transistors, gain at 2.4 GHz | at most 0.5 dB | none |  |  |  | not built, in pending |
| logic_bench | Sequencer self-checking bench failures | at most 0 | none |  |  |  | not built, in pending |
| logic_reset | Unknown outputs after reset | at most 0 | none |  |  |  | not built, in pending |
| flow_setup | Routed sequencer setup slack | at least 0 ns | none |  |  |  | not built, in pending |
| flow_hold | Routed sequencer hold slack | at least 0 ns | none |  |  |  | not built, in pending |
| flow_violations | Routed sequencer violations | at most 0 | none |  |  |  | not built, in pending |

## 3 Use

The channel runs with its sequencer, the codes applied through the logic, by

    make sim

and the tests and the whole sign-off by

    make check

`make size` reruns the kit bench and the sizer, and `make mc300` is the recorded 300-sample mismatch run at ss_cold (run M1 of 2026-12-22 at commit e83eb1d: largest bit error 0.251 dB, smallest step 0.299 dB, in runs/mc_bits_300.txt).

The sign-off command `signoff` is a required tool, and it is not part of this repository. Only its last line SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The locked limits in signoff/ocatten.limits.toml are a copy of the specification's, and are never edited here.

The other tools are ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with the packages of requirements.txt, which .ci/run installs.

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
