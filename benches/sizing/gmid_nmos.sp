* gmid_nmos: sizing sweep of sg13_lv_nmos (gm/ID, ID/W, fT, gm*ro) at |VDS| = 0.6 V
.param vds_sweep = 0.6
vds d 0 {vds_sweep}
vgs g 0 0

* ---- FOUR LENGTHS, 2.5 UM FINGERS AS IN THE CELLS
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xm2 d g 0 0 sg13_lv_nmos w=10u l=0.25u ng=4
xm3 d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=4
xm4 d g 0 0 sg13_lv_nmos w=10u l=1.0u ng=4
.control

* ---- GATE SWEEP
save v(g) @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cgg]
+ @n.xm2.nsg13_lv_nmos[ids] @n.xm2.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gds] @n.xm2.nsg13_lv_nmos[cgg]
+ @n.xm3.nsg13_lv_nmos[ids] @n.xm3.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[gds] @n.xm3.nsg13_lv_nmos[cgg]
+ @n.xm4.nsg13_lv_nmos[ids] @n.xm4.nsg13_lv_nmos[gm] @n.xm4.nsg13_lv_nmos[gds] @n.xm4.nsg13_lv_nmos[cgg]
dc vgs 0 1.2 0.005
let w_um = 10
let vgs_v = v(g)
let idw_l013 = abs(@n.xm1.nsg13_lv_nmos[ids]) / w_um * 1e6
let idw_l025 = abs(@n.xm2.nsg13_lv_nmos[ids]) / w_um * 1e6
let idw_l050 = abs(@n.xm3.nsg13_lv_nmos[ids]) / w_um * 1e6
let idw_l100 = abs(@n.xm4.nsg13_lv_nmos[ids]) / w_um * 1e6
let gmid_l013 = @n.xm1.nsg13_lv_nmos[gm] / abs(@n.xm1.nsg13_lv_nmos[ids])
let gmid_l025 = @n.xm2.nsg13_lv_nmos[gm] / abs(@n.xm2.nsg13_lv_nmos[ids])
let gmid_l050 = @n.xm3.nsg13_lv_nmos[gm] / abs(@n.xm3.nsg13_lv_nmos[ids])
let gmid_l100 = @n.xm4.nsg13_lv_nmos[gm] / abs(@n.xm4.nsg13_lv_nmos[ids])
let ft_l013 = @n.xm1.nsg13_lv_nmos[gm] / (2 * pi * @n.xm1.nsg13_lv_nmos[cgg]) / 1e9
let ft_l025 = @n.xm2.nsg13_lv_nmos[gm] / (2 * pi * @n.xm2.nsg13_lv_nmos[cgg]) / 1e9
let ft_l050 = @n.xm3.nsg13_lv_nmos[gm] / (2 * pi * @n.xm3.nsg13_lv_nmos[cgg]) / 1e9
let ft_l100 = @n.xm4.nsg13_lv_nmos[gm] / (2 * pi * @n.xm4.nsg13_lv_nmos[cgg]) / 1e9
let gmro_l013 = @n.xm1.nsg13_lv_nmos[gm] / @n.xm1.nsg13_lv_nmos[gds]
let gmro_l025 = @n.xm2.nsg13_lv_nmos[gm] / @n.xm2.nsg13_lv_nmos[gds]
let gmro_l050 = @n.xm3.nsg13_lv_nmos[gm] / @n.xm3.nsg13_lv_nmos[gds]
let gmro_l100 = @n.xm4.nsg13_lv_nmos[gm] / @n.xm4.nsg13_lv_nmos[gds]

* ---- TABLE FOR BENCHES/SIZING/TABLES.PY
set wr_singlescale
set wr_vecnames
option numdgt = 6
wrdata gmid_nmos.dat vgs_v idw_l013 gmid_l013 ft_l013 gmro_l013 idw_l025 gmid_l025 ft_l025 gmro_l025 idw_l050 gmid_l050 ft_l050 gmro_l050 idw_l100 gmid_l100 ft_l100 gmro_l100

* ---- FIGURES AT 10 UA/UM
meas dc nmos_gmid_l013_at_10uaum find gmid_l013 when idw_l013 = 10
meas dc nmos_gmid_l025_at_10uaum find gmid_l025 when idw_l025 = 10
meas dc nmos_gmid_l050_at_10uaum find gmid_l050 when idw_l050 = 10
meas dc nmos_gmid_l100_at_10uaum find gmid_l100 when idw_l100 = 10
meas dc nmos_ft_ghz_l013_at_10uaum find ft_l013 when idw_l013 = 10
meas dc nmos_vgs_l025_at_10uaum find vgs_v when idw_l025 = 10
.endc
.end
