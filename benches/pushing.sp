pushing: frequency change with the supply near 5.0 GHz, tail code 8
.param vdd=1.8 band=1 capcode=5 vtune=0.9 kick_ns=1
.option num_threads=1
.include $ROOT/spice/jewel_tank.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/benches/lib/divider_load.spice
.include $ROOT/benches/lib/harness.spice
.include $ROOT/benches/lib/static_drive.spice

* only the ip supply moves; pins and references stay at the corner's vdd
.control
save v(xdut.p1) v(xdut.n1)
set wr_singlescale
op
let supply_low = v(vdd) - 0.1
let supply_high = v(vdd) + 0.1
alter vsupply dc = $&supply_low
tran 3p 12n 0 3p
wrdata pushing_low.txt v(xdut.p1)-v(xdut.n1)
alter vsupply dc = $&supply_high
tran 3p 12n 0 3p
wrdata pushing_high.txt v(xdut.p1)-v(xdut.n1)
.endc
.end
