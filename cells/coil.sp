* ----------------------------------------------------------------------------
* coil.sp  lumped spiral coil with its parasitics
* ----------------------------------------------------------------------------
* The coil stays outside the drawn core, because Magic extracts no inductance.
.subckt coil a b sub l=1n

* spiral estimate
* A hollow square spiral of 10 um TopMetal2 at a 2 um gap, sized by the
* modified Wheeler formula as ocatten/area.py does, has a track of about
* 1 mm (L / 1 nH)^0.67 in about 3 (L / 1 nH)^0.42 turns, within 3 % from
* 0.3 to 4 nH.
.param track = {1e-3 * pwr(l / 1e-9, 0.67)}
.param turns = {3 * pwr(l / 1e-9, 0.42)}

* substrate, split between the ends
* TopMetal2 has 3.23 aF/um2 and 31.2 aF/um of edge to substrate in the
* kit's extraction figures, 94.7 aF for each um of a 10 um track.
.param csub = {94.7e-12 * track}

* winding
* One 10 by 10 um crossing of the underpass per turn at 13.0 aF/um2, and the
* sidewall between turns at 58.4 aF/um for the 2 um gap, which reaches the
* ends divided by the square of the turns.
.param cwind = {turns * 1.30e-15 + 58.4e-12 * track / (turns * turns)}

L1    a      mid    {l}
R1    mid    b      {2 * 3.14159265 * 2.4e9 * l / 10}
C1    a      b      {cwind}
C2    a      sub    {csub / 2}
C3    b      sub    {csub / 2}
.ends coil
