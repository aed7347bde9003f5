fe_step_alone: front-end held-current settling on fe_sh alone (signoff/fe_sh.toml, the drawn cell's own row)
* fe_step's stimulus and read-out (benches/fe_step_meas.inc) on the cell alone, so that every device in the
* deck is in the drawn cell: the bias lines are ideal sources at the bias block's voltages at the corner
* (benches/bias_ideal.inc), and res1's input bus that loads op/on is an ideal source at the level that fe_step's
* replica of res1's P1 sets at the corner (fe_step's vbus, same runs: param vbus_v). Against fe_step, the load
* has no input resistance (the replica's 1/gm, about 160 ohm) and the bias lines no noise or coupling.
.include $ROOT/benches/phase_sources.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
.include $ROOT/benches/bias_ideal.inc
Xdut inp inn op on p1 p1d p1db vbp vbpc vbn vbnc vdd vss fe_sh

* bench source per side (architecture, Conventions): Rs = 50 kohm and Cs = 0.5 pF to 0.8 V
Vs08  s08  0 0.8
Rsp   inp  s08 50k
Csp   inp  s08 0.5p
Rsn   inn  s08 50k
Csn   inn  s08 0.5p
* the load: res1's input bus at the replica's level
Vlp up 0 {vbus_v}
Vln un 0 {vbus_v}
.include $ROOT/benches/fe_step_meas.inc
.end
