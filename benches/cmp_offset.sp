cmp_offset: the comparator's decision threshold in both directions, offset plus hysteresis
* Design bench of cmp with a project row (cmp_offset) run on 30 fixed-seed mismatch samples at every corner.
* bias from Iref = 20 uA; p1d as sd_logic gives it (high 11.5 ns, 0.1 ns edges); 30 fF on each input for the
* copy's drains and wiring, as in cmp_check. Each trial is two decisions: one on 50 uA of one sign (p1d falls
* at 5.0 ns), then one on a small current x (applied from 12.5 ns, 7.5 ns after that fall as in cmp_check;
* p1d high again from 18.0 ns for 11.5 ns, falls at 29.5 ns; q read at 34.5 ns). Currents: +i into ip, -i
* into in.
*   up: after -50 uA, the least x that gives q = 1; dn: after +50 uA, the greatest x that gives q = 0.
* Each is found by bisection over -4 to +4 uA, 8 trials (31 nA), the sample's mismatch kept across trials.
* Printed: up_ua, dn_ua, offset_ua = (up + dn) / 2, hyst_ua = up - dn, and offset_hyst_q2_ua =
* (|offset| + |hyst|) / 0.4, referred to Q2 through res2's comparator copy (ratio 0.4: cmp sees -0.4 Q2,
* res2's header). Architecture, Blocks: offset + hysteresis <= 1.4 uA referred to Q2. The mismatch of res2's
* own comparator copy is not in this bench (it holds cmp alone).
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xb iref vbp vbpc vbn vbnc vdd 0 bias
.param xp=-50u xt=0
* p1d starts high (latch in reset, a defined start), falls at 5.0 ns and 29.5 ns
Vp1d p1d 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0 17.95n 0 18.05n {vdd} 29.45n {vdd} 29.55n 0)
Vdc vdd vddc 0
* the first current to 12.5 ns (decided at 5 ns), the test current from 12.6 ns (decided at 29.5 ns)
Iip 0 ip pwl(0 {xp} 12.5n {xp} 12.6n {xt})
Iin 0 in pwl(0 {-xp} 12.5n {-xp} 12.6n {-xt})
Cip ip 0 30f
Cin in 0 30f
Xc ip in p1d q qb vbp vbpc vbn vbnc vddc 0 cmp
Cq q 0 5f
Cqb qb 0 5f
.control
set num_threads=1
* up (after -50 uA): the least x that gives q = 1; dn (after +50 uA): the greatest x that gives q = 0.
* Shell variables carry the bracket from one transient to the next (each tran makes a new plot).
foreach sgn -1 1
  let xpv = $sgn*50e-6
  set xps = "$&xpv"
  alterparam xp = $xps
  set lo = -4e-6
  set hi = 4e-6
  let k = 0
  set kk = 0
  while $kk < 8
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam xt = $midv
    reset
    tran 20p 35n 0 20p
    let vhalf = 0.5*v(vdd)[0]
    meas tran qd find v(q) at=34.5n
    if qd gt vhalf
      set hi = $midv
    else
      set lo = $midv
    end
    let k = $kk + 1
    set kk = "$&k"
  end
  let thr = 1e6*($lo + $hi)/2
  if $sgn < 0
    set thr_up = "$&thr"
  else
    set thr_dn = "$&thr"
  end
end
let up_ua = $thr_up
let dn_ua = $thr_dn
let offset_ua = (up_ua + dn_ua)/2
let hyst_ua = up_ua - dn_ua
let offset_hyst_q2_ua = (abs(offset_ua) + abs(hyst_ua))/0.4
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
echo "offset_ua = $&offset_ua"
echo "hyst_ua = $&hyst_ua"
echo "offset_hyst_q2_ua = $&offset_hyst_q2_ua"
.endc
.end
