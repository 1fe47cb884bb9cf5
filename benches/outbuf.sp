outbuf probe
vcc vcc 0 {vcc}
xq1 vcc b 0 0 npn13G2 Nx=1
vb b 0 0.9
.control
op
print i(vcc)
.endc
.end
