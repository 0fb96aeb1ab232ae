* the whole analog top in its bench: supply, references, pins, load and start-up kick
* expects .param vdd band capcode vtune kick_ns, and the tail dac's 13 line nets (base1 to bypass_n) driven at logic levels

* trough reference of the detector clamps, where a higher vtarget gives a smaller swing
* 0.75 V trips the loop near 0.6 V peak differential on the tank's own waveform (trip bench)
.param vtarget=0.75

* supplies: the ip, its pins and references, and the bench's clock and divider load
vsupply vdd 0 {vdd}
vpins vdd_pins 0 {vdd}
vbench vdd_bench 0 {vdd}

* references
iiref vdd_pins iref 20u
vbias_source vbias_ref 0 1.2
rbias_source vbias_ref vbias 200
vtarget_source vtarget_ref 0 {vtarget}
rtarget_source vtarget_ref vtarget 200
vtune_source vtune_ref 0 {vtune}
rtune_source vtune_ref vtune 1k

* band and capacitor code pins, each through 1k to the pin supply or to ground
* band_drop lowers the band pin's high level below the supply
.param band_drop=0
vband_level vdd_pins band_level {band_drop}
rband_high band_level band {1k + (1 - band) * 1t}
rband_low band 0 {1k + band * 1t}
rc0_high vdd_pins c0 {1k + (1 - (capcode - 2 * floor(capcode / 2))) * 1t}
rc0_low c0 0 {1k + (capcode - 2 * floor(capcode / 2)) * 1t}
rc1_high vdd_pins c1 {1k + (1 - (floor(capcode / 2) - 2 * floor(capcode / 4))) * 1t}
rc1_low c1 0 {1k + (floor(capcode / 2) - 2 * floor(capcode / 4)) * 1t}
rc2_high vdd_pins c2 {1k + (1 - (floor(capcode / 4) - 2 * floor(capcode / 8))) * 1t}
rc2_low c2 0 {1k + (floor(capcode / 4) - 2 * floor(capcode / 8)) * 1t}
rc3_high vdd_pins c3 {1k + (1 - floor(capcode / 8)) * 1t}
rc3_low c3 0 {1k + floor(capcode / 8) * 1t}

* 32 MHz bench clock
.param clock_ns=5
vclock_source clock_ref 0 pulse(0 {vdd} {clock_ns*1n} 100p 100p 15.525n 31.25n)
rclock_source clock_ref clock 50
xclock_buffer clock 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2

* device under test and the divider input it drives
xdut vdd 0 vtune band c0 c1 c2 c3 base1 base2 extra1 code1_0 code1_1 code1_2 code1_3
+ code2_0 code2_1 code2_2 code2_3 bypass bypass_n iref vbias vtarget clk above outp outn jewel_tank
xdivider outp outn vdd_bench 0 divider_load

* start-up kick of about 1 mV on the primary, standing in for the noise a transient lacks
vkick kick_p kick_n pulse(0 1 {kick_ns*1n} 20p 20p 40p 1)
rkick_p kick_p xdut.p1 100k
rkick_n kick_n xdut.n1 100k
