cmp_check: decisions, hysteresis and decision time of the current comparator
* Design bench. bias from Iref = 20 uA. p1d as sd_logic gives it (T = 25 ns, high 11.5 ns, 0.1 ns edges).
* Input: +i into ip and -i into in from ideal sources (the real ones are cascoded), 30 fF on each input for the
* copy's drains and wiring; i changes in phi2 (7.5 ns after the fall of p1d), is steady while p1d is high,
* and is decided at the fall of p1d. Sequence, one value a clock: +50, -0.5, -50, +0.5, -0.5, +0.5, -50, +50,
* +0.5, -50, +0.05, +50, -0.05 uA: each small decision follows a decision of the other sign (hysteresis),
* each large one too; the 0.05 uA pair bounds offset plus hysteresis.
* q must be 1 for a positive i; decision time = fall of p1d (50 %) to q or qb passing 50 %.
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xb iref vbp vbpc vbn vbnc vdd 0 bias
Vp1d p1d 0 pulse(0 {vdd} 5.5n 0.1n 0.1n 11.4n 25n)
Vdc vdd vddc 0
Iip 0 ip pwl(0 50u 24.5n 50u 24.6n -0.5u 49.5n -0.5u 49.6n -50u 74.5n -50u 74.6n 0.5u 99.5n 0.5u 99.6n -0.5u 124.5n -0.5u 124.6n 0.5u 149.5n 0.5u 149.6n -50u 174.5n -50u 174.6n 50u 199.5n 50u 199.6n 0.5u 224.5n 0.5u 224.6n -50u 249.5n -50u 249.6n 0.05u 274.5n 0.05u 274.6n 50u 299.5n 50u 299.6n -0.05u)
Iin 0 in pwl(0 -50u 24.5n -50u 24.6n 0.5u 49.5n 0.5u 49.6n 50u 74.5n 50u 74.6n -0.5u 99.5n -0.5u 99.6n 0.5u 124.5n 0.5u 124.6n -0.5u 149.5n -0.5u 149.6n 50u 174.5n 50u 174.6n -50u 199.5n -50u 199.6n -0.5u 224.5n -0.5u 224.6n 50u 249.5n 50u 249.6n -0.05u 274.5n -0.05u 274.6n -50u 299.5n -50u 299.6n 0.05u)
Cip ip 0 30f
Cin in 0 30f
Xc ip in p1d q qb vbp vbpc vbn vbnc vddc 0 cmp
Cq q 0 5f
Cqb qb 0 5f
.control
set num_threads=1
tran 2p 330n 0 10p
let vh = v(vdd)[0]*0.5
set vh = "$&vh"
* decisions: p1d falls (50 %) at 17.05 + 25 k ns, k = 0..12; levels read 5 ns later
meas tran d0 find v(q) at=22n
meas tran d1 find v(q) at=47n
meas tran d2 find v(q) at=72n
meas tran d3 find v(q) at=97n
meas tran d4 find v(q) at=122n
meas tran d5 find v(q) at=147n
meas tran d6 find v(q) at=172n
meas tran d7 find v(q) at=197n
meas tran d8 find v(q) at=222n
meas tran d9 find v(q) at=247n
meas tran d10 find v(q) at=272n
meas tran d11 find v(q) at=297n
meas tran d12 find v(q) at=322n
* expected: 1 0 0 1 0 1 0 1 1 0 1 1 0
let ok = (d0 gt $vh) + (d1 lt $vh) + (d2 lt $vh) + (d3 gt $vh) + (d4 lt $vh) + (d5 gt $vh) + (d6 lt $vh) + (d7 gt $vh) + (d8 gt $vh) + (d9 lt $vh) + (d10 gt $vh) + (d11 gt $vh) + (d12 lt $vh)
echo "decisions_right = $&ok"
echo "decisions_total = 13"
let ok005 = (d10 gt $vh) + (d12 lt $vh)
echo "decisions_0u05_right = $&ok005"
meas tran t_p50_1 trig v(p1d) val=$vh td=16n fall=1 targ v(q) val=$vh td=16n rise=1
meas tran t_m05_after_p50 trig v(p1d) val=$vh td=41n fall=1 targ v(qb) val=$vh td=41n rise=1
meas tran t_m50_1 trig v(p1d) val=$vh td=66n fall=1 targ v(qb) val=$vh td=66n rise=1
meas tran t_p05_after_m50 trig v(p1d) val=$vh td=91n fall=1 targ v(q) val=$vh td=91n rise=1
meas tran t_m05_after_p05 trig v(p1d) val=$vh td=116n fall=1 targ v(qb) val=$vh td=116n rise=1
meas tran t_p05_after_m05 trig v(p1d) val=$vh td=141n fall=1 targ v(q) val=$vh td=141n rise=1
meas tran t_m50_after_p05 trig v(p1d) val=$vh td=166n fall=1 targ v(qb) val=$vh td=166n rise=1
meas tran t_p50_after_m50 trig v(p1d) val=$vh td=191n fall=1 targ v(q) val=$vh td=191n rise=1
meas tran t_p05_after_p50 trig v(p1d) val=$vh td=216n fall=1 targ v(q) val=$vh td=216n rise=1
meas tran t_p005_after_m50 trig v(p1d) val=$vh td=266n fall=1 targ v(q) val=$vh td=266n rise=1
meas tran t_m005_after_p50 trig v(p1d) val=$vh td=316n fall=1 targ v(qb) val=$vh td=316n rise=1
let s = 1e9
let decision_p50_ns = t_p50_1*s
let decision_m05_after_p50_ns = t_m05_after_p50*s
let decision_m50_ns = t_m50_1*s
let decision_p05_after_m50_ns = t_p05_after_m50*s
let decision_m05_after_p05_ns = t_m05_after_p05*s
let decision_p05_after_m05_ns = t_p05_after_m05*s
let decision_m50_after_p05_ns = t_m50_after_p05*s
let decision_p50_after_m50_ns = t_p50_after_m50*s
let decision_p005_after_m50_ns = t_p005_after_m50*s
let decision_m005_after_p50_ns = t_m005_after_p50*s
let decision_small_max_ns = max(max(decision_m05_after_p50_ns, decision_p05_after_m50_ns), max(decision_m05_after_p05_ns, decision_p05_after_m05_ns))
foreach n decision_p005_after_m50_ns decision_m005_after_p50_ns decision_p50_ns decision_m05_after_p50_ns decision_m50_ns decision_p05_after_m50_ns decision_m05_after_p05_ns decision_p05_after_m05_ns decision_m50_after_p05_ns decision_p50_after_m50_ns decision_small_max_ns
  let tmp = $n
  echo "$n = $&tmp"
end
* input nodes: at +-50 uA (in track, 15 ns) and at 0.5 uA; the differential voltage gives the bridge
meas tran vip_p50 find v(ip) at=15n
meas tran vin_p50 find v(in) at=15n
meas tran vip_p05 find v(ip) at=90n
meas tran vin_p05 find v(in) at=90n
let bridge_ohm = (vip_p50 - vin_p50)/100u
let dv_p05_mv = (vip_p05 - vin_p05)*1e3
echo "bridge_ohm = $&bridge_ohm"
echo "dv_p05_mv = $&dv_p05_mv"
meas tran vin_min min v(ip) from=5n to=325n
meas tran vin_max max v(ip) from=5n to=325n
meas tran idd_avg avg i(vdc) from=25n to=325n
let cmp_supply_ua = idd_avg*1e6
echo "cmp_supply_ua = $&cmp_supply_ua"
.endc
.end
