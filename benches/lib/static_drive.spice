* oscillator on from the start at tail code 8, for benches without the calibration logic
vosc_on osc_on_drive 0 pwl(0 0 0.3n 0 0.4n {vdd})
vt0 t0_drive 0 0
vt1 t1_drive 0 0
vt2 t2_drive 0 0
vt3 t3_drive 0 {vdd}
