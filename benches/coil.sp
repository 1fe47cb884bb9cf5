herzlock coil: differential L and Q at 16 GHz by AC
* The coil alone, centre tap on vcc. A differential AC test current of 1 A (the bench's
* stimulus, not part of the IP) drives p against n: Z = v(p) - v(n), L = Im(Z)/w, Q = Im(Z)/Re(Z).
* The sweep has a point every 0.5 GHz, so 14, 16 and 19 GHz are points 4, 8 and 14.
* The winding's loss follows the corner's temperature: Q = 10 at 16 GHz holds at 27 C only.
vcc vcc 0 dc {vcc}
xl p n vcc coil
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
