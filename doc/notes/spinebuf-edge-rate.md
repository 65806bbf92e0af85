# Spine edges too slow at the slow corner

## Seen

The first `kr_spinebuf`, four inverters ending in 24 um / 48 um, gave 86 ps (10% to 90%) rising edges on the spine at the slow corner, against a target of about 60 ps.

## Cause

The cap_cmim spine load is 0.33 pF at the slow corner (cap wcs), 10% above its typical value, and the last stage was simply too weak for it at 1.14 V and 125 C.

## Fix

The last stage is 60 um / 130 um with a taper of about 3.3 (1.6, 5.5, 18 and 60 um of NMOS). Driven by a kit buffer, the spine edges are 53 ps and 51 ps at the slow corner with a 5 ps time step. In the glitch bench, with its 20 ps step and the multiplexer as the driver, they read a few picoseconds slower. The buffer draws 1.39 mW at typical and 1.0 GHz, load included.
