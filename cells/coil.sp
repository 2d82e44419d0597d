* ----------------------------------------------------------------------------
* coil.sp  lumped spiral coil with its parasitics
* ----------------------------------------------------------------------------
* The coil stays outside the drawn core, because Magic extracts no inductance.
.subckt coil a b sub l=1n w=10u

* spiral estimate
* A hollow square spiral of TopMetal2 of track width w at a 2 um gap, sized
* by the modified Wheeler formula as ocatten/area.py does, has a track of
* 985 um (L / 1 nH)^0.668 (w / 10 um)^0.226 within 2 %, and about
* 3.12 (L / 1 nH)^0.352 (w / 10 um)^-0.252 turns, from 0.3 to 4 nH and
* 2 to 10 um.
.param track = {0.985e-3 * pwr(l / 1e-9, 0.668) * pwr(w / 10e-6, 0.226)}
.param turns = {3.12 * pwr(l / 1e-9, 0.352) * pwr(w / 10e-6, -0.252)}

* series resistance
* A 10 um track has a Q of 10 at 2.4 GHz. A narrower one has more squares
* on the same sheet, which scales the resistance by (w / 10 um)^-0.774.
.param rs = {2 * 3.14159265 * 2.4e9 * l / 10 * pwr(w / 10e-6, -0.774)}

* substrate, split between the ends
* TopMetal2 has 3.23 aF/um2 and 31.2 aF/um of edge to substrate in the
* kit's extraction figures.
.param csub = {(3.233e-6 * w + 62.35e-12) * track}

* winding
* One w by w crossing of the underpass per turn at 13.0 aF/um2, and the
* sidewall between turns at 58.4 aF/um for the 2 um gap, which reaches the
* ends divided by the square of the turns.
.param cwind = {turns * 12.97e-6 * w * w + 58.4e-12 * track / (turns * turns)}

L1    a      mid    {l}
R1    mid    b      {rs}
C1    a      b      {cwind}
C2    a      sub    {csub / 2}
C3    b      sub    {csub / 2}
.ends coil
