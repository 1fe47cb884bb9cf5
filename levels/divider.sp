* divider level: the feedback divider, 16 GHz -> 500 MHz (fb) and 125 MHz (cnt_clk = f/128)
* Ports: ip in fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd vss
*
* Four cml_div2 (16 -> 8 -> 4 -> 2 -> 1 GHz, references idiv0..idiv3 = 150/100/75/75 uA), each
* AC-coupled inside to the one before (DR-2); cml2cmos to 1.2 V; one tspc_div2 gives fb =
* f/32 = 500 MHz; two more tspc_div2 on fb give cnt_clk = f/128 = 125 MHz (DR-9). fbb and the
* unused complements carry only their own wire.
* Includes no cells: signoff supplies cml_div2, cml2cmos and tspc_div2.
* Wire loads are estimates of the routes between the cells (each side of a differential pair
* alike), until the level is drawn.
.subckt divider ip in fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd vss
xd1 ip in d1p d1n idiv0 vcc vss cml_div2
xd2 d1p d1n d2p d2n idiv1 vcc vss cml_div2
xd3 d2p d2n d3p d3n idiv2 vcc vss cml_div2
xd4 d3p d3n d4p d4n idiv3 vcc vss cml_div2
xc2c d4p d4n ck1 icml vcc vdd vss cml2cmos
xt1 ck1 fb fbb rstb vdd vss tspc_div2
xt2 fb q2 q2b rstb vdd vss tspc_div2
xt3 q2 cnt_clk q3b rstb vdd vss tspc_div2
* ---- estimated wire loads between the cells
cwd1p d1p vss 4f
* wire: d1p, about 40 um metal 3 from stage 1 to stage 2
cwd1n d1n vss 4f
* wire: d1n, as cwd1p
cwd2p d2p vss 4f
* wire: d2p, about 40 um metal 3 from stage 2 to stage 3
cwd2n d2n vss 4f
* wire: d2n, as cwd2p
cwd3p d3p vss 4f
* wire: d3p, about 40 um metal 3 from stage 3 to stage 4
cwd3n d3n vss 4f
* wire: d3n, as cwd3p
cwd4p d4p vss 4f
* wire: d4p, about 40 um metal 3 from stage 4 to cml2cmos
cwd4n d4n vss 4f
* wire: d4n, as cwd4p
cwck1 ck1 vss 2f
* wire: ck1, about 20 um metal 2 from cml2cmos to the first tspc_div2
cwq2 q2 vss 2f
* wire: q2, about 20 um metal 2 between the second and third tspc_div2
.ends divider
