* oscillator on from the start at a held tail code, 8 unless the bench sets tailcode
.param tailcode=8
vosc_on osc_on_drive 0 pwl(0 0 0.3n 0 0.4n {vdd})
vt0 t0_drive 0 {vdd * (tailcode - 2 * floor(tailcode / 2))}
vt1 t1_drive 0 {vdd * (floor(tailcode / 2) - 2 * floor(tailcode / 4))}
vt2 t2_drive 0 {vdd * (floor(tailcode / 4) - 2 * floor(tailcode / 8))}
vt3 t3_drive 0 {vdd * floor(tailcode / 8)}
