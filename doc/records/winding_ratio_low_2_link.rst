winding_ratio_low, second attempt: a stronger low-band link
===========================================================

Row: winding_ratio_low, least \|V2/V1\| in the low band at capcode 0 and 15,
vtune 0.3 and 1.5 V, at least 0.9 (coverage bench).

The low-band link between the windings damps the odd mode and ties the
secondary to the primary. Sized for about 20 ohm it lifted the ratio to
0.97, but the pfet it needs adds so much capacitance to both windings that
the high band lost its top (coverage runs of the schematic at tt). The link
is sized at about 75 ohm, and the series link of the drawn core leaves 0.70
at ss_hot on the extracted core (doc/design_failures.rst, Winding ratio in
the low band).
