* jewel-tank, dual-band transformer-coupled lc vco
.subckt jewel_tank vdd vss vtune band c0 c1 c2 c3 base1 base2 extra1 code1_0 code1_1 code1_2 code1_3
+ code2_0 code2_1 code2_2 code2_3 bypass bypass_n iref vbias vtarget clk above outp outn

* resonator
xtransformer p1 n1 vdd p2 n2 vdd transformer
xbank1 p1 n1 c0 c1 c2 c3 vdd vss cap_bank
xbank2 p2 n2 c0 c1 c2 c3 vdd vss cap_bank
xvaractor1 p1 n1 vtune vbias vss varactor_pair
xvaractor2 p2 n2 vtune vbias vss varactor_pair

* gm1 and gm2 with their tails
xcore p1 n1 p2 n2 tail1 tail2 band vdd vss vco_core
xdac vdd vss iref base1 base2 extra1 code1_0 code1_1 code1_2 code1_3 code2_0 code2_1 code2_2 code2_3
+ bypass bypass_n tail1 tail2 vbn tail_dac

* amplitude detection
xdetector vdd vss p1 n1 vbias vtarget vbn det rep peak_detector
xcomparator vdd vss clk det rep above strongarm

* output
xbuffer vdd vss p1 n1 vbn outp outn output_buffer
.ends jewel_tank
