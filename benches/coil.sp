herzlock coil: differential L and Q at 16 GHz by AC
vcc vcc 0 dc {vcc}
xl p n vcc coil

* ---- TEST CURRENT
ip vcc p dc 0 ac 1
in vcc n dc 0 ac -1
.control
ac lin 21 12g 22g
let zd = v(p) - v(n)
let zr = real(zd)
let zi = imag(zd)
let w = 2 * pi * frequency
let lnh = zi / w * 1e9
let q = zi / zr
let rp = zr + zi * zi / zr
* a point every 0.5 GHz, so 14, 16 and 19 GHz are points 4, 8 and 14
let coil_l_nh = lnh[8]
echo "coil_l_nh = $&coil_l_nh"
let coil_q = q[8]
echo "coil_q = $&coil_q"
let coil_rp_ohm = rp[8]
echo "coil_rp_ohm = $&coil_rp_ohm"
let coil_q_14g = q[4]
echo "coil_q_14g = $&coil_q_14g"
let coil_q_19g = q[14]
echo "coil_q_19g = $&coil_q_19g"
.endc
.end
