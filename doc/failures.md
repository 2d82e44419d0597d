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
