function: whole circuit calibrated by the logic from power-up
.param vdd=1.8 band=0 capcode=8 vtune=0.9 kick_ns=38
.option num_threads=1
.include $ROOT/spice/jewel_tank.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/benches/lib/divider_load.spice
.include $ROOT/benches/lib/harness.spice
.include $ROOT/benches/lib/calibration.spice

.control
save v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.tail1) v(xdut.tail2)
+ v(en) v(done) v(shortfall) v(t0) v(t1) v(t2) v(t3) i(vsupply) v(vdd) v(band)
tran 4p 400n 0 8p
set wr_singlescale
wrdata function.txt v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.tail1) v(xdut.tail2) v(en) v(done) v(shortfall) v(t0) v(t1) v(t2) v(t3) i(vsupply) v(vdd) v(band)
.endc
.end
