logic_edges: phase delays, edge order and reset of sd_logic
* Design bench. phi1/phi2 as the design note gives them (T = 25 ns, each high 11.5 ns at the 50 % points,
* 1.0 ns gaps, 0.2 ns edges) through 100 ohm. Loads, the first cut's: the gates of the nfet_01v8_lvt switches
* each phase drove in the first cut's top (fe_sh, res1, res2 at their first-cut switch widths, cmp's clock
* inverter, dac's drivers), at 1.64 fF per um of width (gate charge of a W = 10, L = 0.15 switch swung 0 to vdd
* with source and drain at 0.8 V, measured in ngspice at tt), plus 20 fF of wiring on each phase and 5 fF on
* each y (the count is in sd_logic's header): p1 12 um, p2 8 um, p1d 35 um, p2d 28 um, p1db 54 um, p2db 32 um,
* each y 1.42 um; dout 20 fF (pin). What has grown since: sd_logic's header (Loads) and pending r6_loads.
* Delays are taken at the 50 % points. The R6 order is taken strictly: a switch counts as open once its gate is
* down to 0.5 V and as closing once its gate passes 0.5 V (every node a switch touches sits at 0.6 V or more,
* buses 0.6 to 1.0 V and memory gates 0.75 V and up, so below 0.5 V its gate-source voltage is negative), and a
* steering switch counts as moving once its gate has left 90 % of vdd.
Vdd vdd 0 {vdd}
Vph1 s1 0 pulse(0 {vdd} 5n 0.2n 0.2n 11.3n 25n)
Vph2 s2 0 pulse(0 {vdd} 17.5n 0.2n 0.2n 11.3n 25n)
R1 s1 phi1 100
R2 s2 phi2 100
* decision, as the comparator gives it just after the fall of p1d: 1 from clock 1, 0 from clock 2, 1 from clock 3
Vd d 0 pwl(0 0 17.5n 0 17.6n {vdd} 42.5n {vdd} 42.6n 0 67.5n 0 67.6n {vdd})
* reset for the first 3 ns, then again from 105 ns to 118 ns
Vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 105n 0 105.1n {vdd} 118n {vdd} 118.1n 0)
Vdl vdd vddl 0
Xl phi1 phi2 d rst p1 p2 p1d p2d p1db p2db y1 y1b y2 y2b dout vddl 0 sd_logic
Cp1 p1 0 40f
Cp2 p2 0 33f
Cp1d p1d 0 77f
Cp2d p2d 0 66f
Cp1db p1db 0 109f
Cp2db p2db 0 72f
Cy1 y1 0 7f
Cy1b y1b 0 7f
Cy2 y2 0 7f
Cy2b y2b 0 7f
Cdo dout 0 20f
.control
set num_threads=1
tran 10p 125n
let vh = v(vdd)[0]*0.5
let vlo = 0.5
let vhi = v(vdd)[0]*0.9
set vh = "$&vh"
set vlo = "$&vlo"
set vhi = "$&vhi"
* clock 2: phi1 high 30.1 to 41.6 ns, phi2 high 42.6 to 54.1 ns (50 % points); raw times t_* in seconds
meas tran t_p1d_rise trig v(p1) val=$vh td=29n rise=1 targ v(p1d) val=$vh td=29n rise=1
meas tran t_p1d_fall trig v(p1) val=$vh td=40n fall=1 targ v(p1d) val=$vh td=40n fall=1
meas tran t_p2d_rise trig v(p2) val=$vh td=42n rise=1 targ v(p2d) val=$vh td=42n rise=1
meas tran t_p2d_fall trig v(p2) val=$vh td=53n fall=1 targ v(p2d) val=$vh td=53n fall=1
meas tran t_p1_rise trig v(phi1) val=$vh td=29n rise=1 targ v(p1) val=$vh td=29n rise=1
meas tran t_p1_fall trig v(phi1) val=$vh td=40n fall=1 targ v(p1) val=$vh td=40n fall=1
* make-before-break of the dumps
meas tran t_mbb1r trig v(p1d) val=$vh td=29n rise=1 targ v(p1db) val=$vh td=29n fall=1
meas tran t_mbb1f trig v(p1db) val=$vh td=40n rise=1 targ v(p1d) val=$vh td=40n fall=1
meas tran t_mbb2r trig v(p2d) val=$vh td=42n rise=1 targ v(p2db) val=$vh td=42n fall=1
meas tran t_mbb2f trig v(p2db) val=$vh td=53n rise=1 targ v(p2d) val=$vh td=53n fall=1
* R6 order, strict thresholds: memory switch off (its phase at 10 %) before anything on its node moves
meas tran t_e1 trig v(p1) val=$vlo td=40n fall=1 targ v(p1d) val=$vhi td=40n fall=1
meas tran t_e2 trig v(p1) val=$vlo td=40n fall=1 targ v(p1db) val=$vlo td=40n rise=1
meas tran t_e3 trig v(p2) val=$vlo td=53n fall=1 targ v(p2d) val=$vhi td=53n fall=1
meas tran t_e4 trig v(p2) val=$vlo td=53n fall=1 targ v(p2db) val=$vlo td=53n rise=1
* steering of one phase off (10 %) before the other phase's memory switches start to close (10 %)
meas tran t_e5 trig v(p1d) val=$vlo td=40n fall=1 targ v(p2) val=$vlo td=40n rise=1
meas tran t_e6 trig v(p2d) val=$vlo td=53n fall=1 targ v(p1) val=$vlo td=53n rise=1
* register: d = 1 (from 17.5 ns) taken at the fall of p2d near 29.5 ns, d = 0 (from 42.5 ns) near 54.5 ns
meas tran t_y2r trig v(p2d) val=$vh td=28n fall=1 targ v(y2) val=$vh td=28n rise=1
meas tran t_y2f trig v(p2d) val=$vh td=53n fall=1 targ v(y2) val=$vh td=53n fall=1
* latch: y1 follows the register when phi1 rises (30.1 ns, 55.1 ns), and holds in phi2
meas tran t_y1r trig v(p1) val=$vh td=29n rise=1 targ v(y1) val=$vh td=29n rise=1
meas tran t_y1f trig v(p1) val=$vh td=54n rise=1 targ v(y1) val=$vh td=54n fall=1
meas tran y1_before_phi1 find v(y1) at=30n
* edge times on the real loads, 10 % to 90 % of vdd, clock 2
let v10 = v(vdd)[0]*0.1
set v10 = "$&v10"
foreach n p1 p1d p1db
  meas tran tr_$n trig v($n) val=$v10 td=29n rise=1 targ v($n) val=$vhi td=29n rise=1
  meas tran tf_$n trig v($n) val=$vhi td=29n fall=1 targ v($n) val=$v10 td=29n fall=1
end
foreach n p2 p2d p2db
  meas tran tr_$n trig v($n) val=$v10 td=42n rise=1 targ v($n) val=$vhi td=42n rise=1
  meas tran tf_$n trig v($n) val=$vhi td=42n fall=1 targ v($n) val=$v10 td=42n fall=1
end
* reset held from 105 to 118 ns: levels at 117 ns (phi2 high, then phi1 low)
meas tran rst_p1 find v(p1) at=117n
meas tran rst_p2 find v(p2) at=117n
meas tran rst_p1d find v(p1d) at=117n
meas tran rst_p2d find v(p2d) at=117n
meas tran rst_p1db find v(p1db) at=117n
meas tran rst_p2db find v(p2db) at=117n
meas tran rst_y1 find v(y1) at=117n
meas tran rst_y2 find v(y2) at=117n
meas tran rst_dout find v(dout) at=117n
* supply current over clocks 2 to 4 (switch drive into the loads included)
meas tran idd_avg avg i(vdl) from=30n to=105n
let idd_ua = idd_avg*1e6
let s = 1e9
let p1d_rise_delay_ns = t_p1d_rise*s
let p1d_fall_delay_ns = t_p1d_fall*s
let p2d_rise_delay_ns = t_p2d_rise*s
let p2d_fall_delay_ns = t_p2d_fall*s
let p1_rise_from_phi1_ns = t_p1_rise*s
let p1_fall_from_phi1_ns = t_p1_fall*s
let p1db_fall_after_p1d_rise_ns = t_mbb1r*s
let p1db_rise_before_p1d_fall_ns = t_mbb1f*s
let p2db_fall_after_p2d_rise_ns = t_mbb2r*s
let p2db_rise_before_p2d_fall_ns = t_mbb2f*s
let r6_p1off_to_p1d_leaves_ns = t_e1*s
let r6_p1off_to_p1db_rises_ns = t_e2*s
let r6_p2off_to_p2d_leaves_ns = t_e3*s
let r6_p2off_to_p2db_rises_ns = t_e4*s
let r6_p1d_off_to_p2_on_ns = t_e5*s
let r6_p2d_off_to_p1_on_ns = t_e6*s
let r6_margin_min_ns = min(min(min(t_e1, t_e2), min(t_e3, t_e4)), min(t_e5, t_e6))*s
let y2_rise_after_p2d_fall_ns = t_y2r*s
let y2_fall_after_p2d_fall_ns = t_y2f*s
let y1_rise_after_p1_rise_ns = t_y1r*s
let y1_fall_after_p1_rise_ns = t_y1f*s
foreach n p1d_rise_delay_ns p1d_fall_delay_ns p2d_rise_delay_ns p2d_fall_delay_ns p1_rise_from_phi1_ns p1_fall_from_phi1_ns p1db_fall_after_p1d_rise_ns p1db_rise_before_p1d_fall_ns p2db_fall_after_p2d_rise_ns p2db_rise_before_p2d_fall_ns r6_p1off_to_p1d_leaves_ns r6_p1off_to_p1db_rises_ns r6_p2off_to_p2d_leaves_ns r6_p2off_to_p2db_rises_ns r6_p1d_off_to_p2_on_ns r6_p2d_off_to_p1_on_ns r6_margin_min_ns y2_rise_after_p2d_fall_ns y2_fall_after_p2d_fall_ns y1_rise_after_p1_rise_ns y1_fall_after_p1_rise_ns
  let tmp = $n
  echo "$n = $&tmp"
end
let tmp = tr_p1*s
echo "edge_rise_p1_ns = $&tmp"
let tmp = tf_p1*s
echo "edge_fall_p1_ns = $&tmp"
let tmp = tr_p1d*s
echo "edge_rise_p1d_ns = $&tmp"
let tmp = tf_p1d*s
echo "edge_fall_p1d_ns = $&tmp"
let tmp = tr_p1db*s
echo "edge_rise_p1db_ns = $&tmp"
let tmp = tf_p1db*s
echo "edge_fall_p1db_ns = $&tmp"
let tmp = tr_p2*s
echo "edge_rise_p2_ns = $&tmp"
let tmp = tf_p2*s
echo "edge_fall_p2_ns = $&tmp"
let tmp = tr_p2d*s
echo "edge_rise_p2d_ns = $&tmp"
let tmp = tf_p2d*s
echo "edge_fall_p2d_ns = $&tmp"
let tmp = tr_p2db*s
echo "edge_rise_p2db_ns = $&tmp"
let tmp = tf_p2db*s
echo "edge_fall_p2db_ns = $&tmp"
echo "rst_p1 = $&rst_p1"
echo "rst_p2 = $&rst_p2"
echo "rst_p1d = $&rst_p1d"
echo "rst_p2d = $&rst_p2d"
echo "rst_p1db = $&rst_p1db"
echo "rst_p2db = $&rst_p2db"
echo "rst_y1 = $&rst_y1"
echo "rst_y2 = $&rst_y2"
echo "rst_dout = $&rst_dout"
echo "idd_ua = $&idd_ua"
.endc
.end
