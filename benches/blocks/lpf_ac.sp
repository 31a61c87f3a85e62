lpf_ac block bench
* ---------------------------------------------------------------------------
* lpf_ac.sp   Filter pole, resistance and capacitance
* ---------------------------------------------------------------------------

.include spice/lpf.spice

VDD    vdd   0     {vdd}

* transfer from vl, vf loaded by the output amplifier gate
VL1    vl1   0     dc {vdd-0.45} ac 1
X1     vdd vl1 vf1 lpf
CG1    vf1   vdd   50f

* resistance, 10 mV across
VL2    vl2   0     {vdd-0.45}
VF2    vf2   0     {vdd-0.46}
X2     vdd vl2 vf2 lpf

* capacitance, driven at vf with vl grounded for AC
VL3    vl3   0     {vdd-0.45}
VF3    vf3   0     dc {vdd-0.45} ac 1
X3     vdd vl3 vf3 lpf

.control
set num_threads=1

op
let r_mohm = 0.01 / i(vf2) / 1e6
print r_mohm
print v(vf1)-v(vl1)

ac dec 50 10 1meg
meas ac f_pole_hz  when vdb(vf1)=-3.0103 fall=1
meas ac att_70k_db find vdb(vf1) at=70k
let ripple_att_db = -att_70k_db
echo "ripple_att_db = $&ripple_att_db"
let y_vf = imag(i(vf3))
meas ac y_100k     find y_vf at=100k
let c_pf = -y_100k / (2 * pi * 100k) * 1e12
print c_pf
.endc

.end
