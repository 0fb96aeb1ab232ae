winding_ratio_low, first attempt: a low-band trim on the secondary
==================================================================

Row: winding_ratio_low, least \|V2/V1\| in the low band at capcode 0 and 15,
vtune 0.3 and 1.5 V, at least 0.9 (coverage bench).

In the low band the secondary is passive and fed only through the coupling,
so its swing is set by k and the winding Q, about kQ/sqrt(1+(kQ)^2), near
0.85 at Q = 10 and k = 0.17 and 0.83 at 4.0 GHz, where the winding's Q falls
to 8.9.

The attempt was a capacitive trim of 30 fF on the secondary in the low band,
which moves the secondary's resonance towards the even mode. In the coverage
runs of the schematic at tt it did not lift the ratio above 0.9 at capcode
15, and at capcode 0 the odd mode started in the low band with it. The trim
was removed (doc/design_failures.rst, Odd mode at the top of the low band and
Winding ratio in the low band).
