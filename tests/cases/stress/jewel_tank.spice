* top with one judged cell, for the stress tests
.subckt jewel_tank vdd vss inp
xcore inp vdd vss vco_core
xbank1 inp vdd vss cap_bank
xbank2 inp vdd vss cap_bank
xvaractor1 inp vss varactor_pair
xvaractor2 inp vss varactor_pair
xbuffer inp vss output_buffer
xdetector inp vss peak_detector
.ends
