res1_imp_alone: first resonator's impulse response on res1 alone (signoff/res1.toml, the drawn cell's own row)
* res1_imp's stimulus and read-out (benches/res1_imp_meas.inc; post benches/res_imp.py) on the cell alone, so that
* every device in the deck is in the drawn cell: the bias lines are ideal sources at the bias block's voltages at
* the corner (benches/bias_ideal.inc), the phases ideal sources with sd_logic's timing at tt.
Vdd vdd 0 {vdd}
.include $ROOT/benches/phase_sources.inc
.include $ROOT/benches/phases2.inc
.include $ROOT/benches/bias_ideal.inc
.include $ROOT/benches/res1_imp_meas.inc
.end
