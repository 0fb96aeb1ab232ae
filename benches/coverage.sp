coverage: oscillation frequency over band, capacitor code and tuning voltage at tail code 8
.param vdd=1.8 band=0 capcode=8 vtune=0.9 kick_ns=1
.option num_threads=1 klu
.include $ROOT/spice/jewel_tank.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/benches/lib/divider_load.spice
.include $ROOT/benches/lib/harness.spice
.include $ROOT/benches/lib/static_drive.spice

* a 3 ps step keeps the numerical frequency error near 0.05 %
.control
save v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2)
set wr_singlescale
foreach band 0 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach tune 0.3 1.5
      alterparam band=$band
      alterparam capcode=$code
      alterparam vtune=$tune
      reset
      tran 3p 10n 0 3p
      rusage time
      wrdata coverage_{$band}_{$code}_{$tune}.txt v(xdut.p1)-v(xdut.n1) v(xdut.p2)-v(xdut.n2)
      destroy all
    end
  end
end
.endc
.end
