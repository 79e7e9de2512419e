* ============================================================================
* gmid.spice  gm/ID, current density and fT tables
* ============================================================================
* Run in a folder holding header.spice (benches/header.sh CORNER). Each device
* is 1 um wide, one finger; drain at half supply, source at ground.
* Columns: vgs, gm/ID (1/V), ID/W (uA/um), fT (GHz).

.include header.spice

Vd  d  0 0.9
Vg  g  0 0.7
Vdp dp 0 0.9
Vgp gp 0 1.1
Vdd vdd 0 1.8

Xn1  d  g  0   0   sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2  d  g  0   0   sky130_fd_pr__nfet_01v8     W=1 L=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl1  d  g  0   0   sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2  d  g  0   0   sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1  dp gp vdd vdd sky130_fd_pr__pfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2  dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set width=200

* nfets, gate swept up from ground
save g @m.xn1.msky130_fd_pr__nfet_01v8[gm] @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[cgg] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[cgg] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl2.msky130_fd_pr__nfet_01v8_lvt[cgg]
dc vg 0.3 1.2 0.05
let n_01v8_l015_gmid = @m.xn1.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xn1.msky130_fd_pr__nfet_01v8[id])
let n_01v8_l015_uA_um = abs(@m.xn1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let n_01v8_l015_ft_ghz = @m.xn1.msky130_fd_pr__nfet_01v8[gm] / (2 * 3.14159265 * @m.xn1.msky130_fd_pr__nfet_01v8[cgg]) / 1e9
print n_01v8_l015_gmid n_01v8_l015_uA_um n_01v8_l015_ft_ghz
let n_01v8_l050_gmid = @m.xn2.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xn2.msky130_fd_pr__nfet_01v8[id])
let n_01v8_l050_uA_um = abs(@m.xn2.msky130_fd_pr__nfet_01v8[id]) * 1e6
let n_01v8_l050_ft_ghz = @m.xn2.msky130_fd_pr__nfet_01v8[gm] / (2 * 3.14159265 * @m.xn2.msky130_fd_pr__nfet_01v8[cgg]) / 1e9
print n_01v8_l050_gmid n_01v8_l050_uA_um n_01v8_l050_ft_ghz
let n_lvt_l015_gmid = @m.xl1.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xl1.msky130_fd_pr__nfet_01v8_lvt[id])
let n_lvt_l015_uA_um = abs(@m.xl1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let n_lvt_l015_ft_ghz = @m.xl1.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * 3.14159265 * @m.xl1.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
print n_lvt_l015_gmid n_lvt_l015_uA_um n_lvt_l015_ft_ghz
let n_lvt_l035_gmid = @m.xl2.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xl2.msky130_fd_pr__nfet_01v8_lvt[id])
let n_lvt_l035_uA_um = abs(@m.xl2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let n_lvt_l035_ft_ghz = @m.xl2.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * 3.14159265 * @m.xl2.msky130_fd_pr__nfet_01v8_lvt[cgg]) / 1e9
print n_lvt_l035_gmid n_lvt_l035_uA_um n_lvt_l035_ft_ghz

* pfets, gate swept down from the supply (index 0 is vsg 0.3)
save gp @m.xp1.msky130_fd_pr__pfet_01v8[gm] @m.xp1.msky130_fd_pr__pfet_01v8[id] @m.xp1.msky130_fd_pr__pfet_01v8[cgg] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[cgg]
dc vgp 1.5 0.6 -0.05
let p_01v8_l015_gmid = @m.xp1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xp1.msky130_fd_pr__pfet_01v8[id])
let p_01v8_l015_uA_um = abs(@m.xp1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let p_01v8_l015_ft_ghz = @m.xp1.msky130_fd_pr__pfet_01v8[gm] / (2 * 3.14159265 * @m.xp1.msky130_fd_pr__pfet_01v8[cgg]) / 1e9
print p_01v8_l015_gmid p_01v8_l015_uA_um p_01v8_l015_ft_ghz
let p_lvt_l035_gmid = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
let p_lvt_l035_uA_um = abs(@m.xp2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let p_lvt_l035_ft_ghz = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm] / (2 * 3.14159265 * @m.xp2.msky130_fd_pr__pfet_01v8_lvt[cgg]) / 1e9
print p_lvt_l035_gmid p_lvt_l035_uA_um p_lvt_l035_ft_ghz
.endc
.end
