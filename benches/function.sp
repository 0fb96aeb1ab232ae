function: whole circuit calibrated by the logic from power-up
.param vdd=1.8 band=0 capcode=8 vtune=0.9 kick_ns=65.25 stop_ns=328.25
.option num_threads=1 klu
.include $ROOT/spice/jewel_tank.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/benches/lib/divider_load.spice
.include $ROOT/benches/lib/harness.spice
.include $ROOT/benches/lib/calibration.spice

* done comes 234 ns after enable at 48.25 ns, and the figures read the last 40 ns;
* the edges bench reads 100 ns for its spectrum and stops 60 ns later
.csparam stop_s = {stop_ns * 1e-9}

.control
save v(en) v(done) v(shortfall) v(code1_0) v(code1_1) v(code1_2) v(code1_3) i(vsupply)
* every source into the ip, for its power
save v(vdd_pins) i(vpins) v(vtarget_ref) i(vtarget_source) v(vbias_ref) i(vbias_source)
+ v(vtune_ref) i(vtune_source)
* terminals of the devices on the tank, for the stress figure
save v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.tail1) v(xdut.tail2) v(vdd) v(band) v(vtune)
+ v(xdut.vbn) v(xdut.det) v(outp) v(outn) v(c0) v(c1) v(c2) v(c3) v(xdut.xcore.glink) v(xdut.xcore.mp)
+ v(xdut.xcore.mn) v(xdut.xcore.bandb) v(xdut.xcore.vlo) v(xdut.xcore.vhi) v(xdut.xbank1.a0)
+ v(xdut.xbank1.a1) v(xdut.xbank1.a2) v(xdut.xbank1.a3) v(xdut.xbank1.b0) v(xdut.xbank1.b1)
+ v(xdut.xbank1.b2) v(xdut.xbank1.b3) v(xdut.xbank2.a0) v(xdut.xbank2.a1) v(xdut.xbank2.a2)
+ v(xdut.xbank2.a3) v(xdut.xbank2.b0) v(xdut.xbank2.b1) v(xdut.xbank2.b2) v(xdut.xbank2.b3)
+ v(xdut.xbank1.g0) v(xdut.xbank1.g1) v(xdut.xbank1.g2) v(xdut.xbank1.g3) v(xdut.xbank2.g0)
+ v(xdut.xbank2.g1) v(xdut.xbank2.g2) v(xdut.xbank2.g3) v(xdut.xvaractor1.gp) v(xdut.xvaractor1.gn)
+ v(xdut.xvaractor2.gp) v(xdut.xvaractor2.gn) v(xdut.xbuffer.src) v(xdut.xdetector.gate_p)
+ v(xdut.xdetector.gate_n) v(xdut.xdetector.clamp) v(xdut.xdetector.pull_p1) v(xdut.xdetector.pull_n1)
tran 4p $&stop_s 0 8p
let supply_power = -v(vdd) * i(vsupply)
let source_power = supply_power - v(vdd_pins) * i(vpins) - v(vtarget_ref) * i(vtarget_source)
+ - v(vbias_ref) * i(vbias_source) - v(vtune_ref) * i(vtune_source)
set wr_singlescale
wrdata function.txt v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.tail1) v(xdut.tail2) v(en) v(done) v(shortfall) v(code1_0) v(code1_1) v(code1_2) v(code1_3) supply_power source_power v(vdd) v(band)
wrdata function_nodes.txt v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.tail1) v(xdut.tail2) v(vdd) v(band) v(vtune)
+ v(xdut.vbn) v(xdut.det) v(outp) v(outn) v(c0) v(c1) v(c2) v(c3) v(xdut.xcore.glink) v(xdut.xcore.mp)
+ v(xdut.xcore.mn) v(xdut.xcore.bandb) v(xdut.xcore.vlo) v(xdut.xcore.vhi) v(xdut.xbank1.a0)
+ v(xdut.xbank1.a1) v(xdut.xbank1.a2) v(xdut.xbank1.a3) v(xdut.xbank1.b0) v(xdut.xbank1.b1)
+ v(xdut.xbank1.b2) v(xdut.xbank1.b3) v(xdut.xbank2.a0) v(xdut.xbank2.a1) v(xdut.xbank2.a2)
+ v(xdut.xbank2.a3) v(xdut.xbank2.b0) v(xdut.xbank2.b1) v(xdut.xbank2.b2) v(xdut.xbank2.b3)
+ v(xdut.xbank1.g0) v(xdut.xbank1.g1) v(xdut.xbank1.g2) v(xdut.xbank1.g3) v(xdut.xbank2.g0)
+ v(xdut.xbank2.g1) v(xdut.xbank2.g2) v(xdut.xbank2.g3) v(xdut.xvaractor1.gp) v(xdut.xvaractor1.gn)
+ v(xdut.xvaractor2.gp) v(xdut.xvaractor2.gn) v(xdut.xbuffer.src) v(xdut.xdetector.gate_p)
+ v(xdut.xdetector.gate_n) v(xdut.xdetector.clamp) v(xdut.xdetector.pull_p1) v(xdut.xdetector.pull_n1)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
