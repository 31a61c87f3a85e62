sign and magnitude plant for the offset null
* v(out) = signed code x 10 mV - 137 mV, so the null falls at +13.7.
vs5 s5 0 dc 0
vm4 m4 0 dc 0
vm3 m3 0 dc 0
vm2 m2 0 dc 0
vm1 m1 0 dc 0
vm0 m0 0 dc 0
bdac 0 out i = (2 * u(v(s5) - 0.5) - 1) * (v(m4) * 160u + v(m3) * 80u + v(m2) * 40u + v(m1) * 20u + v(m0) * 10u)
ioff out 0 dc 137u
rout out 0 1k
.end
