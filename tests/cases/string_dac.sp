five-bit resistor plant for the trim search
* Binary-weighted currents into 1 kOhm: v(out) = code x 10 mV.
vb4 b4 0 dc 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
g4 0 out b4 0 160u
g3 0 out b3 0 80u
g2 0 out b2 0 40u
g1 0 out b1 0 20u
g0 0 out b0 0 10u
rout out 0 1k
.end
