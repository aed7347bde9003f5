dac_check: output currents and settling of the 1-bit SI DAC
* Design bench. bias from Iref = 20 uA feeds the DAC; the four outputs go into 0.8 V (the middle of the
* resonators' buses). Codes: y1 = y2 = 0 until 10 ns, both 1 from 10 ns to 30 ns, both 0 after 30 ns, edges
* 0.1 ns, complements switching together; then the outputs go to 0.6 V (50 ns) and 1.0 V (60 ns). Currents are counted into the pin (into the bus).
* Settling: error of the output current against its value at the end of the code (9.5 ns after the edge),
* over the step of 2 I; settle_*_ns is the last time the error exceeds 0.01 %, and err_*_3ns_pct the error
* 3 ns after the edge.
* Time step: 1 ps at most. With 5 ps the trapezoidal rule rang in the capacitive currents into the ideal
* output sources, a tail of 5 to 20 nA over 10 ns after the edge that read as 3.9 ns of settling at ff_hot
* (stage-2 design runs: the same circuit read 0.60 ns with 1 ps steps and 0.60 ns with Gear integration).
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xb iref vbp vbpc vbn vbnc vdd 0 bias
Vy1 y1 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
Vy1b y1b 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
Vy2 y2 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
Vy2b y2b 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})
Vdd2 vdd vddd 0
Xd y1 y1b y2 y2b o1p o1n o2p o2n vbp vbpc vbn vbnc vddd 0 dac
Vo1p o1p 0 pwl(0 0.8 50n 0.8 50.2n 0.6 60n 0.6 60.2n 1.0)
Vo1n o1n 0 pwl(0 0.8 50n 0.8 50.2n 0.6 60n 0.6 60.2n 1.0)
Vo2p o2p 0 pwl(0 0.8 50n 0.8 50.2n 0.6 60n 0.6 60.2n 1.0)
Vo2n o2n 0 pwl(0 0.8 50n 0.8 50.2n 0.6 60n 0.6 60.2n 1.0)
.control
set num_threads=1
tran 1p 70n 0 1p
let cur_o1p = i(vo1p)*1e6
let cur_o1n = i(vo1n)*1e6
let cur_o2p = i(vo2p)*1e6
let cur_o2n = i(vo2n)*1e6
meas tran o1p_code0_ua find cur_o1p at=9.9n
meas tran o1n_code0_ua find cur_o1n at=9.9n
meas tran o2p_code0_ua find cur_o2p at=9.9n
meas tran o2n_code0_ua find cur_o2n at=9.9n
meas tran o1p_code1_ua find cur_o1p at=29.9n
meas tran o1n_code1_ua find cur_o1n at=29.9n
meas tran o2p_code1_ua find cur_o2p at=29.9n
meas tran o2n_code1_ua find cur_o2n at=29.9n
meas tran o1p_end_ua find cur_o1p at=49.9n
meas tran o2p_end_ua find cur_o2p at=49.9n
let dac1_cm_ua = (o1p_code1_ua + o1n_code1_ua)/2
let dac2_cm_ua = (o2p_code1_ua + o2n_code1_ua)/2
let dac1_ratio = (o1n_code1_ua - o1p_code1_ua)/(o2p_code1_ua - o2n_code1_ua)
echo "dac1_cm_ua = $&dac1_cm_ua"
echo "dac2_cm_ua = $&dac2_cm_ua"
echo "dac1_over_dac2 = $&dac1_ratio"
* settling after the rise of y at 10 ns (final value at 19.5 ns) and its fall at 30 ns (final at 39.5 ns)
meas tran fin_da_r find cur_o1p at=19.5n
meas tran fin_da_f find cur_o1p at=39.5n
meas tran fin_db_r find cur_o2p at=19.5n
meas tran fin_db_f find cur_o2p at=39.5n
let err_da_r = abs(cur_o1p - fin_da_r)/abs(fin_da_r - o1p_code0_ua)*100
let err_da_f = abs(cur_o1p - fin_da_f)/abs(fin_da_r - o1p_code0_ua)*100
let err_db_r = abs(cur_o2p - fin_db_r)/abs(fin_db_r - o2p_code0_ua)*100
let err_db_f = abs(cur_o2p - fin_db_f)/abs(fin_db_r - o2p_code0_ua)*100
meas tran ts_da_r when err_da_r=0.01 cross=last from=10n to=19.5n
meas tran ts_da_f when err_da_f=0.01 cross=last from=30n to=39.5n
meas tran ts_db_r when err_db_r=0.01 cross=last from=10n to=19.5n
meas tran ts_db_f when err_db_f=0.01 cross=last from=30n to=39.5n
meas tran err_dac1_rise_3ns_pct find err_da_r at=13.05n
meas tran err_dac1_fall_3ns_pct find err_da_f at=33.05n
meas tran err_dac2_rise_3ns_pct find err_db_r at=13.05n
meas tran err_dac2_fall_3ns_pct find err_db_f at=33.05n
let settle_dac1_rise_ns = (ts_da_r - 10.05e-9)*1e9
let settle_dac1_fall_ns = (ts_da_f - 30.05e-9)*1e9
let settle_dac2_rise_ns = (ts_db_r - 10.05e-9)*1e9
let settle_dac2_fall_ns = (ts_db_f - 30.05e-9)*1e9
echo "settle_dac1_rise_ns = $&settle_dac1_rise_ns"
echo "settle_dac1_fall_ns = $&settle_dac1_fall_ns"
echo "settle_dac2_rise_ns = $&settle_dac2_rise_ns"
echo "settle_dac2_fall_ns = $&settle_dac2_fall_ns"
let settle_max_ns = max(max(settle_dac1_rise_ns, settle_dac1_fall_ns), max(settle_dac2_rise_ns, settle_dac2_fall_ns))
echo "settle_max_ns = $&settle_max_ns"
meas tran idd_avg avg i(vdd2) from=20n to=29n
let dac_supply_ua = idd_avg*1e6
echo "dac_supply_ua = $&dac_supply_ua"
meas tran vs1 find v(xd.s1) at=29n
meas tran vs2 find v(xd.s2) at=29n
* output compliance in code 0 (PMOS source on o1p and o2p): all outputs at 0.6 V from 50 ns, at 1.0 V from 60 ns
meas tran o1p_code0_at_0v6_ua find cur_o1p at=59.9n
meas tran o1n_code0_at_0v6_ua find cur_o1n at=59.9n
meas tran o2p_code0_at_0v6_ua find cur_o2p at=59.9n
meas tran o1p_code0_at_1v0_ua find cur_o1p at=69.9n
meas tran o1n_code0_at_1v0_ua find cur_o1n at=69.9n
meas tran o2p_code0_at_1v0_ua find cur_o2p at=69.9n
meas tran s1_at_1v0 find v(xd.s1) at=69.9n
.endc
.end
