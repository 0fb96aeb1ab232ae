winding_ratio_low, third attempt: an in-phase pair driving the secondary
=======================================================================

Row: winding_ratio_low, least \|V2/V1\| in the low band at capcode 0 and 15,
vtune 0.3 and 1.5 V, at least 0.9 (coverage bench).

The secondary's drain dummies (M3a and M3b of vco_core) were rewired as an
in-phase pair on tail1, gate n1 to drain p2 and gate p1 to drain n2, as a
netlist edit of the extracted core outside sign-off. At ss_hot, band 0, tail
code 8 the ratio rose from 0.81 and 0.82 to 0.96 (capcode 0) and from 0.69
and 0.72 to 0.97 and 0.98 (capcode 15), at vtune 0.3 and 1.5 V.

The pair's capacitance lowered the low band by 1.9% at capcode 0 and 3.7%
at capcode 15, more than the 97 MHz least overlap between the bands, and in
the high band the same pair would drive the even mode against Gm2. The drive
therefore needs its own tail, switched off in the high band, and a smaller
fixed MIM on both windings to win back the range, a change of vco_core,
tail_dac and both layouts (doc/design_failures.rst, Winding ratio in the low
band). Best figure of the built circuit: 0.65 at ss_hot on the extracted
core.
