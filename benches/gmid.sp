gm/ID sweep of the SKY130 1.8 V devices: W = 10 um, L = 0.15 0.25 0.5 1.0 um, |VDS| = 0.6 V
* Plain ngspice deck, run by tools/gmid_table.py (ngspice -b). NMOS: source and body at 0, drain at +0.6 V,
* gate at vg. PMOS: source and body at 0, drain at -0.6 V, gate at -vg (mirror image of the NMOS bias).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* tools/gmid_table.py rewrites the two lines above for another PDK_ROOT, corner or temperature.
.param wdev = 10
.param adev = {wdev*0.29}
.param pdev = {2*(wdev+0.29)}

Vg   g   0 0
Vdn  dn  0 0.6
Egp  gp  0 g 0 -1
Vdp  dp  0 -0.6

* nfet_01v8
Xn1 dn g 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.15 ad={adev} as={adev} pd={pdev} ps={pdev}
Xn2 dn g 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.25 ad={adev} as={adev} pd={pdev} ps={pdev}
Xn3 dn g 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=0.5  ad={adev} as={adev} pd={pdev} ps={pdev}
Xn4 dn g 0 0 sky130_fd_pr__nfet_01v8 w={wdev} l=1.0  ad={adev} as={adev} pd={pdev} ps={pdev}
* nfet_01v8_lvt
Xl1 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.15 ad={adev} as={adev} pd={pdev} ps={pdev}
Xl2 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.25 ad={adev} as={adev} pd={pdev} ps={pdev}
Xl3 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=0.5  ad={adev} as={adev} pd={pdev} ps={pdev}
Xl4 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={wdev} l=1.0  ad={adev} as={adev} pd={pdev} ps={pdev}
* pfet_01v8
Xp1 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={wdev} l=0.15 ad={adev} as={adev} pd={pdev} ps={pdev}
Xp2 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={wdev} l=0.25 ad={adev} as={adev} pd={pdev} ps={pdev}
Xp3 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={wdev} l=0.5  ad={adev} as={adev} pd={pdev} ps={pdev}
Xp4 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={wdev} l=1.0  ad={adev} as={adev} pd={pdev} ps={pdev}
* pfet_01v8_lvt (its shortest L in the kit is 0.35 um)
Xq1 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={wdev} l=0.35 ad={adev} as={adev} pd={pdev} ps={pdev}
Xq2 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={wdev} l=0.5  ad={adev} as={adev} pd={pdev} ps={pdev}
Xq3 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={wdev} l=1.0  ad={adev} as={adev} pd={pdev} ps={pdev}

.control
set num_threads=1
save none
save @m.xn1.msky130_fd_pr__nfet_01v8[id]
save @m.xn1.msky130_fd_pr__nfet_01v8[gm]
save @m.xn1.msky130_fd_pr__nfet_01v8[gds]
save @m.xn1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn2.msky130_fd_pr__nfet_01v8[id]
save @m.xn2.msky130_fd_pr__nfet_01v8[gm]
save @m.xn2.msky130_fd_pr__nfet_01v8[gds]
save @m.xn2.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn3.msky130_fd_pr__nfet_01v8[id]
save @m.xn3.msky130_fd_pr__nfet_01v8[gm]
save @m.xn3.msky130_fd_pr__nfet_01v8[gds]
save @m.xn3.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn4.msky130_fd_pr__nfet_01v8[id]
save @m.xn4.msky130_fd_pr__nfet_01v8[gm]
save @m.xn4.msky130_fd_pr__nfet_01v8[gds]
save @m.xn4.msky130_fd_pr__nfet_01v8[cgg]
save @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xl1.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xl1.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xl1.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xl2.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xl2.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xl2.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl3.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xl3.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xl3.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xl3.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xl4.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xl4.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xl4.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.xl4.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xp1.msky130_fd_pr__pfet_01v8[id]
save @m.xp1.msky130_fd_pr__pfet_01v8[gm]
save @m.xp1.msky130_fd_pr__pfet_01v8[gds]
save @m.xp1.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp2.msky130_fd_pr__pfet_01v8[id]
save @m.xp2.msky130_fd_pr__pfet_01v8[gm]
save @m.xp2.msky130_fd_pr__pfet_01v8[gds]
save @m.xp2.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp3.msky130_fd_pr__pfet_01v8[id]
save @m.xp3.msky130_fd_pr__pfet_01v8[gm]
save @m.xp3.msky130_fd_pr__pfet_01v8[gds]
save @m.xp3.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp4.msky130_fd_pr__pfet_01v8[id]
save @m.xp4.msky130_fd_pr__pfet_01v8[gm]
save @m.xp4.msky130_fd_pr__pfet_01v8[gds]
save @m.xp4.msky130_fd_pr__pfet_01v8[cgg]
save @m.xq1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xq1.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xq1.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xq1.msky130_fd_pr__pfet_01v8_lvt[cgg]
save @m.xq2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xq2.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xq2.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xq2.msky130_fd_pr__pfet_01v8_lvt[cgg]
save @m.xq3.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xq3.msky130_fd_pr__pfet_01v8_lvt[gm]
save @m.xq3.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xq3.msky130_fd_pr__pfet_01v8_lvt[cgg]
dc Vg 0 1.8 0.005
* columns: (vg, value) pairs, for id gm gds cgg of each device in the order of the saves
wrdata gmid.dat @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[gds] @m.xn1.msky130_fd_pr__nfet_01v8[cgg] @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[gds] @m.xn2.msky130_fd_pr__nfet_01v8[cgg] @m.xn3.msky130_fd_pr__nfet_01v8[id] @m.xn3.msky130_fd_pr__nfet_01v8[gm] @m.xn3.msky130_fd_pr__nfet_01v8[gds] @m.xn3.msky130_fd_pr__nfet_01v8[cgg] @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[gds] @m.xn4.msky130_fd_pr__nfet_01v8[cgg] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl3.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xl4.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[gds] @m.xp1.msky130_fd_pr__pfet_01v8[cgg] @m.xp2.msky130_fd_pr__pfet_01v8[id] @m.xp2.msky130_fd_pr__pfet_01v8[gm] @m.xp2.msky130_fd_pr__pfet_01v8[gds] @m.xp2.msky130_fd_pr__pfet_01v8[cgg] @m.xp3.msky130_fd_pr__pfet_01v8[id] @m.xp3.msky130_fd_pr__pfet_01v8[gm] @m.xp3.msky130_fd_pr__pfet_01v8[gds] @m.xp3.msky130_fd_pr__pfet_01v8[cgg] @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[gds] @m.xp4.msky130_fd_pr__pfet_01v8[cgg] @m.xq1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq2.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xq3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xq3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xq3.msky130_fd_pr__pfet_01v8_lvt[cgg]
.endc
.end
