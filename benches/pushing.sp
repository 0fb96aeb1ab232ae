pushing: frequency change with the supply near 5.0 GHz, tail code 8
.param vdd=1.8 band=1 capcode=5 vtune=0.9 kick_ns=1
.option num_threads=1 klu
.include $ROOT/spice/jewel_tank.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/benches/lib/divider_load.spice
.include $ROOT/benches/lib/harness.spice
.include $ROOT/benches/lib/static_drive.spice
.include $ROOT/benches/lib/dac_lines.spice

* supply and logic pins move, the references stay
.control
save v(xdut.p1) v(xdut.n1) v(vdd)
set wr_singlescale
op
let supply_low = v(vdd) - 0.1
let supply_high = v(vdd) + 0.1
set supply_high_value = $&supply_high

* reset between the runs, because a second tran after alter starts from the
* first run's device states and kicks the varactor gates off their bias
reset
alter vsupply = $&supply_low
alter vpins = $&supply_low
alter vbench = $&supply_low
tran 3p 10n 0 3p
wrdata pushing_low.txt v(xdut.p1)-v(xdut.n1)

reset
alter vsupply = $supply_high_value
alter vpins = $supply_high_value
alter vbench = $supply_high_value
tran 3p 10n 0 3p
wrdata pushing_high.txt v(xdut.p1)-v(xdut.n1)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
