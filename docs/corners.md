# Corners, crossings and the edges the block benches drive

The specification's four locked corners (tt 1.8 V 27 C; ss_hot 1.7 V 85 C; ss_cold 1.7 V -40 C; ff_hot 1.9 V
85 C; slow with res and cap high, fast with them low) judge every row in `signoff run signoff/sinbpsi.toml`.
This page holds what is run outside CI: the crossings of the specification's ranges that those corners leave
out (issue 5, review C6), and how far each corner's own clock edges sit from the tt edges that most block benches
drive (review C5). Every figure is on the schematic and names its run.

## The crossings

`signoff/crossed.toml` holds the crossings as corners of their own (no row is judged there); each block's
shortest bench ran once at each, as `signoff sim signoff/crossed.toml BENCH --corner NAME`:

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.7 V | 85 C | low |
| ss_cold_highv | ss | 1.9 V | -40 C | high |
| sf_cold, sf_hot | sf (slow NMOS, fast PMOS) | 1.7 V | -40 C, 85 C | typical |
| fs_cold, fs_hot | fs (fast NMOS, slow PMOS) | 1.7 V | -40 C, 85 C | typical |
| ss_hot_rclow | ss | 1.7 V | 85 C | low (passives against transistors) |
| ff_hot_rchigh | ff | 1.9 V | 85 C | high (passives against transistors) |

### sd_logic (bench logic_edges, figure r6_margin_min_ns, row r6_margin min 0.05 ns)

| delay cell | tt | ss_hot | ss_cold | ff_hot | ff_hot_lowv | ss_cold_highv | sf_cold | sf_hot | fs_cold | fs_hot | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dlygate4sd3_1 (first cut) | 0.187 | 0.103 | 0.127 | 0.302 | 0.242 | 0.224 | **-0.053** | **0.041** | 0.168 | 0.132 | 0.103 | 0.302 |
| dlygate4sd2_1 (now) | withdrawn | withdrawn | withdrawn | withdrawn | 0.144 | 0.152 | 0.219 | 0.197 | 0.134 | 0.142 | withdrawn | withdrawn |

Both rows are on the bench's switch loads, which are the first cut's. On the present loads the margin fails
0.05 ns at tt and ff_hot, so dlygate4sd2_1's figures at the four locked corners, and at the passives' crossings
that read as two of them, are withdrawn (pending r6_loads); no crossing has been run on the present loads.
Failed and mended: at sf_cold p1d fell 0.87 ns after p1 and was still above 0.5 V when p2 rose (the fall runs
through NMOS pull-downs, slow there, while the bench's gap is 1.0 ns). On the first cut's loads the shorter delay
cell mends it at every corner (sd_logic's header has the whole table; docs/failures.md). Runs: logic_edges on
signoff/sinbpsi.toml at the four corners and on signoff/crossed.toml at the eight crossings, before and after
the change. sd_logic has no passives, so the passives' crossings read as their process corners.

### bias (bench bias_check, design bench, no row)

| figure | ff_hot_lowv | ss_cold_highv | sf_cold | sf_hot | fs_cold | fs_hot | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|---|
| PMOS unit current (uA, 20 asked) | 20.16 | 20.67 | **18.34** | 19.50 | 19.84 | 20.30 | 19.77 | 21.07 |
| PMOS unit source-drain voltage (V) | 0.31 | 0.33 | **0.22** | 0.30 | 0.25 | 0.33 | 0.32 | 0.38 |
| NMOS unit current (uA) | 19.99 | 19.99 | 19.99 | 19.99 | 19.99 | 19.99 | 19.99 | 19.99 |

At sf_cold vbpc falls to 0.08 V and the PMOS unit keeps 0.22 V across it: it leaves saturation and gives 8 %
less current. Every J of the memory cells is made of PMOS units while IDAC comes from the NMOS unit (dac), so
there the memory cells run 8 % under their bias against the same full scale (the front end's Mi rises from 0.5 to
0.54). Listed (pending row bias_sf_cold); the locked corners keep the unit within 5 % (bias header).

### fe_sh (bench fe_step, settle_err_pct, row fe_settle max 0.1 %; fe_hd where fe_step's operating point moved most)

| crossing | fe_step settle_err_pct | a1 | fe_hd hd3_dbc |
|---|---|---|---|
| ff_hot_lowv | 0.00013 | | -61.5 |
| ss_cold_highv | 0.00095 | | |
| sf_cold | 0.00066 | 0.1988 | |
| sf_hot | 0.00071 | 0.1947 | **-60.6** |
| fs_cold | 0.0010 | | -63.4 |
| fs_hot | 0.00077 | | |
| ss_hot_rclow | 0.00016 | | |
| ff_hot_rchigh | 0.00064 | | |

Each once on this stage's fe_sh before its replica took res1's stage-2 P1 (fe_sh header). X at rest lies between
0.487 V (sf_hot) and 0.670 V (fs_cold). All meet the specification's rows; sf_hot misses review C3's -61.5 dBc by
0.9 dB (listed with fe_hd3_margin).

The drawn fe_sh (layout/core.py, extracted, fingers merged; signoff sim signoff/crossed.toml, stage 3): fe_step
settle_err_pct 0.0038 / 0.00004 / 0.00057 / 0.0049 / 0.00014 / 0.0033 / 0.0045 / 0.0031 % and a1 0.1932 / 0.1943 /
0.1959 / 0.1925 / 0.1925 / 0.1927 / 0.1928 / 0.1935 (ff_hot_lowv / ss_cold_highv / sf_cold / sf_hot / fs_cold /
fs_hot / ss_hot_rclow / ff_hot_rchigh): met; fe_hd at sf_hot -59.95 dBc, 0.05 dB over the specification's -60
(listed with fe_hd3_margin). res1's crossings were run on the schematic only (below); the drawn res1's were
started and stopped to leave the cores to the stage's CI run: not run.

### res1 (bench res1_imp, rows res1_pole max 0.5 %, res1_radius min 0.99)

| crossing | pole error % | radius |
|---|---|---|
| ff_hot_lowv | 0.134 | 0.9945 |
| ss_cold_highv | 0.280 | 1.0018 |
| sf_cold | 0.016 | 0.9993 |
| sf_hot | 0.153 | 0.9942 |
| fs_cold | 0.052 | 1.0001 |
| fs_hot | 0.035 | 0.9962 |
| ss_hot_rclow | 0.064 | 0.9966 |
| ff_hot_rchigh | 0.038 | 0.9938 |

Each once on this stage's res1. Before the k2 copy's +0.5 % trim sf_hot read 0.484 %: mended by the trim. The
radius reads slightly above 1 at ss_cold_highv and fs_cold (the switch dummies over-correct there); it meets the
row, and whether it matters to the loop is the model's question (stage 3).

### res2, dac, cmp (benches res2_imp, dac_check, cmp_check; rows res2_pole max 0.5 %, res2_radius min 0.99, dac_settle max 3 ns, cmp_decision max 2 ns)

| crossing | res2 pole error % | res2 radius | DAC settling ns | comparator decision ns |
|---|---|---|---|---|
| ff_hot_lowv | 0.464 | 0.9957 | 0.61 | 1.11 |
| ss_cold_highv | 0.022 | 1.0035 | 0.49 | 1.27 |
| sf_cold | **0.505** | 0.9997 | 0.69 | 1.23 |
| sf_hot | **0.516** | 0.9935 | 1.07 | 1.19 |
| fs_cold | 0.085 | 1.0004 | 0.38 | 1.19 |
| fs_hot | 0.166 | 0.9958 | 0.59 | 1.24 |
| ss_hot_rclow | 0.250 | 0.9952 | 1.08 | 1.32 |
| ff_hot_rchigh | 0.316 | 0.9977 | 0.38 | 1.12 |

Each once, `signoff sim signoff/crossed.toml BENCH --corner NAME`, on this stage's res2, dac and cmp (their
headers). The resonators' figures in this table and in res1's above were read with the impulse benches' earlier
baseline, the two samples before the impulse; the run without impulse that the benches now subtract (docs/failures.md,
The impulse benches' baseline) moved res2's figures at the locked corners by under 0.001 % and the drawn res1's by up
to 0.17 %; the crossings were not rerun with it. All 13 decisions of cmp_check are right at every crossing. res2's pole misses 0.5 % at sf_cold and
sf_hot (the first cut read 0.32 / 0.37 % there; the stronger switch dummies that lifted the radius add about
0.15 %): listed as res2_pole_sf. The comparator's offset (cmp_offset, 30 samples) was not run at the crossings.

### The resonators again, with the run without impulse; res1 drawn

Each once, `signoff sim signoff/crossed.toml res1_imp|res2_imp --corner NAME` on a clean clone of commit 9f6fea8
(its CI run's extraction), the decks as signed off there: the response less the run without impulse, res1
extracted (capacitance, fingers merged) with the bias block, res2 on the schematic at its 0.1 ns step. The three
crossings where the drawn res1 misses were also run on res1's schematic (`--schematic`).

| crossing | res1 drawn pole % | radius | cm_decay | res1 schematic pole % / radius | res2 pole % | radius |
|---|---|---|---|---|---|---|
| ff_hot_lowv | 0.489 | 0.9927 | 0.60 | | 0.460 | 0.9958 |
| ss_cold_highv | 0.157 | 0.9978 | 0.57 | | 0.022 | 1.0035 |
| sf_cold | 0.296 | 0.9964 | 0.52 | | **0.507** | 0.9998 |
| sf_hot | 0.383 | **0.9899** | 0.36 | 0.157 / 0.9963 | **0.517** | 0.9936 |
| fs_cold | **no response** | **0** | 0.45 | 0.041 / 1.0023 | 0.179 | 0.9999 |
| fs_hot | **0.507** | 0.9922 | **0.997** | 0.079 / 0.9979 | 0.170 | 0.9958 |
| ss_hot_rclow | 0.318 | 0.9945 | 0.48 | | 0.252 | 0.9952 |
| ff_hot_rchigh | 0.081 | 0.9933 | 0.49 | | 0.317 | 0.9976 |

The drawn res1 fails at three crossings where its schematic meets: at fs_cold it stops working (the impulse of
28 uA leaves no response above the run's 0.2 uA of noise, and the fit reads radius 0), at fs_hot its pole misses
0.5 % and its common-mode response barely decays (0.997 a clock), at sf_hot its radius falls to 0.9899. Diagnosis
(hand runs of the fs_cold deck, 16 clocks without impulse, drawn against schematic, not sign-off runs): on the
drawn cell P1's common-mode node co swings from 1.50 V at the end of phi1 to 0.004 V at the end of phi2, and
P1's node X falls to 0.16 V and its memory gate to 0.17 V, so the cell is off for part of each clock; on the
schematic co swings 0.18 to 0.89 V and X holds at 0.71 V. It is the two-phase common-mode cycle of pending
res1_cm_cycle grown to the rails by the drawn co's wiring, the same capacitance that slows res_settle. Not
mended: listed as res1_drawn_crossings. res2 at the crossings reads as before within 0.014 % (its pole at sf_cold
and sf_hot stays listed as res2_pole_sf).

### The resonators with the common mode fed forward (stage 4)

Each once, `signoff sim signoff/crossed.toml res1_imp|res2_imp --corner NAME --out FOLDER` on this stage's cells
(design runs, commit named below): res1 drawn and extracted (capacitance, fingers merged) with the bias block,
res2 on the schematic. Besides pole and radius, the benches now print the writing cells' common mode: cm_alt_ua,
the idle two-phase alternation, and cm_left_pct, what a 20 uA common-mode impulse leaves a clock later (rows at
the locked corners: 1 uA and 10 %; not judged here).

res2 (commit e4930e5's cell):

| crossing | pole % | radius | cm_alt uA | cm_left % | supply mA |
|---|---|---|---|---|---|
| ff_hot_lowv | 0.408 | 0.9972 | 1.52 | 3.37 | 1.075 |
| ss_cold_highv | 0.001 | 1.0039 | 0.77 | 1.55 | 1.054 |
| sf_cold | 0.398 | 1.0020 | 1.16 | 2.90 | 0.973 |
| sf_hot | 0.426 | 0.9962 | 1.33 | 1.54 | 1.035 |
| fs_cold | 0.029 | 1.0009 | 1.03 | 2.98 | 1.010 |
| fs_hot | 0.123 | 0.9971 | 0.76 | 2.41 | 1.046 |
| ss_hot_rclow | 0.178 | 0.9974 | 0.59 | 1.57 | |
| ff_hot_rchigh | 0.298 | 0.9979 | 1.58 | 1.38 | |

res2's pole is now within 0.5 % at sf_cold and sf_hot (0.507 / 0.517 % with the feedback): pending res2_pole_sf
closes.

The drawn res1 with its switch dummies at 0.63 of the switch (commit 7516586's cell, six crossings; the last two
were stopped when the dummies changed):

| crossing | pole % | radius | cm_alt uA | cm_left % |
|---|---|---|---|---|
| ff_hot_lowv | 0.191 | **0.9856** | 6.34 | 10.41 |
| ss_cold_highv | 0.093 | 0.9994 | 3.79 | 1.12 |
| sf_cold | 0.047 | 0.9977 | 12.31 | 6.86 |
| sf_hot | 0.322 | **0.9874** | 11.39 | 9.02 |
| fs_cold | 0.112 | 0.9977 | 12.36 | 5.79 |
| fs_hot | 0.079 | 0.9925 | 8.74 | 11.27 |

It works at fs_cold now (it stopped there with the feedback), but its radius fell below 0.99 at ff_hot_lowv and
sf_hot. The feedforward units under their cascodes (near triode, cells/res1.sp) leak more on X than J's did, and the
drawn wiring adds its own; the switch dummies' overcorrection is the lever that has cancelled such leaks since
stage 2: at 0.68 of the switch sf_hot read 0.9944 and ff_hot 0.9964, at 0.72 0.9955 and 0.9990 (design runs,
res1_imp). The cell keeps 0.72; its crossings:

| crossing | pole % | radius | cm_alt uA | cm_left % | supply mA |
|---|---|---|---|---|---|
| ff_hot_lowv | 0.317 | 0.9969 | 6.32 | **12.41** | 5.031 |
| ss_cold_highv | 0.059 | 1.0050 | 3.80 | 1.07 | 5.333 |
| sf_cold | 0.092 | 1.0044 | 12.28 | 7.61 | 4.862 |
| sf_hot | 0.190 | 0.9955 | 11.36 | 9.19 | 5.069 |
| fs_cold | 0.061 | 1.0028 | 12.40 | 6.19 | 4.690 |
| fs_hot | 0.136 | 0.9978 | 8.78 | **10.39** | 4.839 |
| ss_hot_rclow | 0.197 | 0.9986 | 3.96 | 8.74 | 4.902 |
| ff_hot_rchigh | 0.050 | 0.9973 | 7.29 | 3.30 | 5.423 |

(commit 69a02b3's cell.) The drawn res1 works and meets pole and radius at every crossing: pending
res1_drawn_crossings closes. The common mode that an impulse leaves a clock later passes 10 % at ff_hot_lowv and
fs_hot (12.4 and 10.4 %; 3.7 to 6.9 % at the locked corners), and the idle alternation is 3.8 to 12.4 uA, as at
the locked corners (pending cm_cycle_alt): listed (res1_cm_crossings).

## Each corner's own edges against the block benches' tt edges (review C5)

Only the top bench runs sd_logic. Most block benches drive their phases from `benches/phases.inc` (and
phases2.inc): ideal 0.2 ns ramps placed at sd_logic's tt edges. sd_logic's own edges at each corner (bench
logic_edges on its first-cut switch loads, 50 % points, ns; p1 after phi1, p1d after p1, p1db after p1d rises /
before p1d falls; 10-90 % rise of p1):

| edge | tt | ss_hot | ss_cold | ff_hot | largest shift from tt |
|---|---|---|---|---|---|
| p1 rise / fall after phi1 | 0.23 / 0.26 | 0.29 / 0.33 | 0.34 / 0.36 | 0.20 / 0.20 | 0.10 |
| p1d rise / fall after p1 | 0.23 / 0.42 | 0.34 / 0.59 | 0.32 / 0.60 | 0.18 / 0.34 | 0.18 |
| p1db fall after p1d rise / rise before p1d fall | 0.25 / 0.17 | 0.34 / 0.24 | 0.36 / 0.24 | 0.18 / 0.12 | 0.11 |
| p1 rise time, 10-90 % | 0.32 | 0.40 | 0.46 | 0.28 | 0.14 |

Whether that moves a row was run, not assumed: each timing-dependent block bench ran at ss_cold and ff_hot once
with tt's edges and once with that corner's own (phases.inc rewritten from the corner's logic_edges figures, a
copy outside the repository), and fe_hd also with sd_logic itself making the phases (benches/phases_logic.inc)
at tt and ss_hot. All on the circuits before this stage's block changes (signoff sim, --samples 0):

| bench, figure | corner | tt edges | corner's own edges | sd_logic itself |
|---|---|---|---|---|
| fe_hd, hd3_dbc | ss_cold | -61.15 | -61.16 | |
| fe_hd, hd3_dbc | ff_hot | -63.16 | -63.17 | |
| fe_hd, hd3_dbc | tt | -62.69 | | -62.68 |
| fe_hd, hd3_dbc | ss_hot | -60.62 | | -60.71 |
| res1_imp, radius | ss_cold / ff_hot | 0.98699 / 0.97847 | 0.98691 / 0.97848 | |
| dac_check, settle_max_ns | ss_cold / ff_hot | 2.937 / 3.868 | 2.937 / 3.868 (no phases in the deck) | |
| res_step, settle_err_pct | ss_cold | 0.724 | 0.522 | 1.020 |
| res_step, settle_err_pct | ff_hot | 0.423 | 0.450 | |
| res_step, settle_err_pct | tt | | | 0.045 |

So fe_hd, res1_imp and dac_check keep the tt edges (0.1 dB at most), and res_step, whose error moves by a third
with the edges and more with their real shape, drives its phases through sd_logic itself at every corner
(benches/phases_logic.inc, with the other blocks' switch gates as loads).
