bias_check: bias voltages and unit currents of the cascode bias mirror
* Design bench. Iref = 20 uA into iref; a cascoded unit PMOS source and a cascoded unit NMOS sink, each
* into 0.8 V (the middle of the resonator buses), give the unit currents; the supply current is the block's.
Vdd vdd 0 {vdd}
Viref vdd irefs 0
Iref irefs iref 20u
Xb iref vbp vbpc vbn vbnc vddb 0 bias
Vddb vdd vddb 0
* unit PMOS source, cascoded, into 0.8 V
XP1 ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 po vbpc ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpo po 0 0.8
* unit NMOS sink, cascoded, from 0.8 V
XN1 ns vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 no vbnc ns 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vno no 0 0.8
.control
set num_threads=1
op
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let iref_v = v(iref)
let unit_p_ua = i(vpo)*1e6
let unit_n_ua = -i(vno)*1e6
let vsd_p_unit = v(vdd)-v(ps)
let vds_n_unit = v(ns)
let bias_ua = i(vddb)*1e6
echo "vbp = $&vbp_v"
echo "vbpc = $&vbpc_v"
echo "vbn = $&vbn_v"
echo "vbnc = $&vbnc_v"
echo "iref_v = $&iref_v"
echo "unit_p_ua = $&unit_p_ua"
echo "unit_n_ua = $&unit_n_ua"
echo "vsd_p_unit = $&vsd_p_unit"
echo "vds_n_unit = $&vds_n_unit"
echo "bias_supply_ua = $&bias_ua"
* output compliance of the cascoded units: current at 0.4 V and 1.2 V against 0.8 V
alter vpo dc = 1.2
op
let p12 = i(vpo)*1e6
echo "unit_p_ua_at_1v2 = $&p12"
alter vpo dc = 0.4
op
let p04 = i(vpo)*1e6
echo "unit_p_ua_at_0v4 = $&p04"
alter vno dc = 0.4
op
let n04 = -i(vno)*1e6
echo "unit_n_ua_at_0v4 = $&n04"
alter vno dc = 1.2
op
let n12 = -i(vno)*1e6
echo "unit_n_ua_at_1v2 = $&n12"
.endc
.end
