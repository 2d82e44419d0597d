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

The table below gives every locked row at the typical corner. Each figure is from the schematic with the kit's junction areas and estimated wire loads, since no block is drawn yet, and names the run that made it. The runs were made on 2026-12-22 with `signoff sim signoff/ocatten.toml BENCH --corner tt` (mc_bits at ss_cold with `--samples 3`, power at ff_hot). The corner figures of the full sign-off are in build/signoff/ocatten/spec/table.md after `make check`, and every row not met yet is in signoff/pending.

RESULTS_TABLE

## 3 Use

The channel runs with its sequencer, the codes applied through the logic, by

    make sim

and the tests and the whole sign-off by

    make check

`make size` reruns the kit bench and the sizer, and `make mc300` is the recorded 300-sample mismatch run at ss_cold.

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
