* bias_ideal.inc: the bias lines as ideal sources at the bias block's voltages at the corner, for the benches of
* a drawn cell alone (signoff/fe_sh.toml, signoff/res1.toml: every device in such a deck is in the drawn cell).
* The corner's params vbp_v, vbpc_v, vbn_v, vbnc_v are bias_check's (signoff sim at each locked corner, this
* stage, schematic); the lines carry no noise and no coupling from the cell's own currents.
Vbp  vbp  0 {vbp_v}
Vbpc vbpc 0 {vbpc_v}
Vbn  vbn  0 {vbn_v}
Vbnc vbnc 0 {vbnc_v}
