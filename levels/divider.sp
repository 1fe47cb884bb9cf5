.subckt divider ip in fb cnt_clk rstb idiv0 idiv1 idiv2 idiv3 icml vcc vdd vss
xd1 ip in d1p d1n idiv0 vcc vss cml_div2
xd2 d1p d1n d2p d2n idiv1 vcc vss cml_div2
xd3 d2p d2n d3p d3n idiv2 vcc vss cml_div2
xd4 d3p d3n d4p d4n idiv3 vcc vss cml_div2
xc2c d4p d4n ck1 icml vcc vdd vss cml2cmos
xt1 ck1 fb fbb rstb vdd vss tspc_div2
xt2 fb q2 q2b rstb vdd vss tspc_div2
xt3 q2 cnt_clk q3b rstb vdd vss tspc_div2

* ---- WIRE LOADS
cwd1p d1p vss 4f ; wire: about 40 um metal 3 from stage 1 to stage 2
cwd1n d1n vss 4f ; wire: as cwd1p
cwd2p d2p vss 4f ; wire: about 40 um metal 3 from stage 2 to stage 3
cwd2n d2n vss 4f ; wire: as cwd2p
cwd3p d3p vss 4f ; wire: about 40 um metal 3 from stage 3 to stage 4
cwd3n d3n vss 4f ; wire: as cwd3p
cwd4p d4p vss 4f ; wire: about 40 um metal 3 from stage 4 to cml2cmos
cwd4n d4n vss 4f ; wire: as cwd4p
cwck1 ck1 vss 2f ; wire: about 20 um metal 2 from cml2cmos to the first tspc_div2
cwq2 q2 vss 2f ; wire: about 20 um metal 2 between the second and third tspc_div2
.ends divider
