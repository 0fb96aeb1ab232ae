startup: base current alone, weakest tank, 100 ns after the kick
.param vdd=1.8 band=0 capcode=15 vtune=0.3 kick_ns=2
.option num_threads=1 klu
* every leaf cell, so a configuration that lists only some of them still has the rest
.include $ROOT/build/netlist/vco_core.spice
.include $ROOT/build/netlist/cap_bank.spice
.include $ROOT/build/netlist/varactor_pair.spice
.include $ROOT/build/netlist/tail_dac.spice
.include $ROOT/build/netlist/peak_detector.spice
.include $ROOT/build/netlist/strongarm.spice
.include $ROOT/build/netlist/output_buffer.spice
.include $ROOT/spice/jewel_tank.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/benches/lib/divider_load.spice
.include $ROOT/benches/lib/harness.spice
.include $ROOT/benches/lib/dac_lines.spice

* tail code 0, oscillator on before the kick
vosc_on osc_on_drive 0 pwl(0 0 1n 0 1.1n {vdd})
vt0 t0_drive 0 0
vt1 t1_drive 0 0
vt2 t2_drive 0 0
vt3 t3_drive 0 0

.control
save v(xdut.p1) v(xdut.n1)
tran 4p 102n 0 8p
set wr_singlescale
wrdata startup.txt v(xdut.p1)-v(xdut.n1)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
