* ----------------------------------------------------------------------------
* coil.sp  lumped phase-compensation coil, Q of 10
* ----------------------------------------------------------------------------
* The coil stays outside the drawn core, because Magic extracts no inductance.
.subckt coil a b l=1n
L1    a      mid    {l}
R1    mid    b      {2 * 3.14159265 * 2.4e9 * l / 10}
.ends coil
