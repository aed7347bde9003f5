* top: the whole modulator in transistors converting a -6 dBFS tone near fs/4 + 25 kHz
* Bench as the specification gives it: per side a sine current with Rs = 50 kohm || Cs = 0.5 pF returned to
* 0.8 V; phases with 0.2 ns edges through 100 ohm; Iref = 20 uA drawn from the same supply (counted in power).
* Clock: T = 25 ns, phi1 high 11.5 ns from 1.0 ns (50 % points), phi2 high 11.5 ns from 13.5 ns.
* Tone: coherent bin 257 of 1024 clocks, f = 257/1024 x 40 MHz = 10.0390625 MHz (fs/4 + 39 kHz, in band),
* Ii = 140 uA per side (Mi = 0.5, -6 dBFS). rst is high for the first clock.
* Record: clocks 64 to 1087; power is the supply's mean over clocks 64 to 363 (300 clocks).
* Figures: power_mw here; notch_db and sndr_db from benches/top.py on the 1024 samples of dout.
.include $ROOT/cells/sinbpsi.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

Vp1 ph1s 0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 11.3n 25n)
Vp2 ph2s 0 PULSE(0 {vdd} 13.4n 0.2n 0.2n 11.3n 25n)
Rp1 ph1s phi1 100
Rp2 ph2s phi2 100
Vrst rst 0 PWL(0 {vdd} 25n {vdd} 25.2n 0)

Vcm vcm 0 0.8
Iinp vcm iinp SIN(0 140u 10.0390625meg 0 0 0)
Iinn vcm iinn SIN(0 -140u 10.0390625meg 0 0 0)
Rsp iinp vcm 50k
Rsn iinn vcm 50k
Csp iinp vcm 0.5p
Csn iinn vcm 0.5p

Xdut iinp iinn phi1 phi2 iref rst dout vdd vss sinbpsi

.control
set num_threads=1
save dout vdd vdd#branch
* Simulator settings for 1088 clocks of the whole modulator: reltol 3e-4, trtol 25, device bypass, KLU, 1 ns
* maximum step. Time points gather within 2.5 ns of each phase edge, where sd_logic's kit cells and the
* switch drivers move. On the drawn fe_sh and res1 extracted, at tt, runs side by side on 8 cores (this stage):
* over the first 40 clocks, reltol 1e-4 and trtol 7 took 12,369 time points (about 5 s a clock), reltol 3e-4
* and trtol 25 took 4,573; bypass cut the time a point by about a fifth. Whole runs: these settings 34.5
* minutes, 13.02 mW, notch 46.5 dB; reltol 2e-4, trtol 14 with bypass 45.9 minutes, 13.01 mW, 47.9 dB.
* reltol 1e-3 gave a numerical floor that read as a 24 dB notch where 1e-4 gave 37.8 dB (first cut, tt).
* notch_db rests on the two in-band bins next to the tone, so it scatters by several dB between runs that
* differ only numerically. KLU breaks .noise, which this deck does not run.
option reltol=3e-4 abstol=1e-12 vntol=1e-6 trtol=25 bypass=1
option klu
tran 1n 27.2u
let pw = -v(vdd)*vdd#branch
meas tran pavg avg pw from=1.6u to=9.1u
let power_mw = pavg*1000
echo "power_mw = $&power_mw"
wrdata dout.txt v(dout)
.endc
.end
