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
| dlygate4sd2_1 (now) | 0.144 | 0.216 | 0.209 | 0.115 | 0.144 | 0.152 | 0.219 | 0.197 | 0.134 | 0.142 | 0.216 | 0.115 |

Failed and mended: at sf_cold p1d fell 0.87 ns after p1 and was still above 0.5 V when p2 rose (the fall runs
through NMOS pull-downs, slow there, while the bench's gap is 1.0 ns). The shorter delay cell mends it at every
corner (sd_logic's header has the whole table; docs/failures.md). Runs: logic_edges on signoff/sinbpsi.toml at the
four corners and on signoff/crossed.toml at the eight crossings, before and after the change. sd_logic has no
passives, so the passives' crossings read as their process corners.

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
