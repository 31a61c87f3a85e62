copy loop ring after an IXT kick at the trim point
* ---------------------------------------------------------------------------
* copy_ring.sp   Iout/2 copy loop, TEST-mode kick response
* ---------------------------------------------------------------------------
.include spice/issrim.spice

* supply, bias and logic
vdd     VDD     0   {vdd}
ibias   0       IBIAS 10u
ven     en_s    0   {vdd}
ren     en_s    EN  1k
vtest   test_s  0   {vdd}
rtest   test_s  TEST 1k
* trim code 20, the nominal part's; offset code 0
vtrim4  TRIM4   0   {vdd}
vtrim   TRIM    0   0

* trim point, with IXT kicked by 1 uA for 2 ns at 20 ns
ixt     0       IXT pwl(0 15u 20n 15u 20.2n 16u 22n 16u 22.2n 15u)
iwt     0       IWT 10u

* input at rest
vinp    inp_s   0   0.5
vinn    inn_s   0   0.5
rinp    inp_s   INP 1k
rinn    inn_s   INN 1k

* next stage
rload   IOUT    iout_s 5k
vout    iout_s  0   0.6

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM TRIM4 TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM issrim

* The step is held at 0.1 ns, so that a ring near the loop's crossing (tens of
* MHz) is resolved rather than stepped over.
.control
set num_threads=1
save v(xdut.xcore.pr) i(vout)
tran 0.1n 1.24u 0 0.1n
meas tran pr_max max v(xdut.xcore.pr) from=1.02u to=1.22u
meas tran pr_min min v(xdut.xcore.pr) from=1.02u to=1.22u
meas tran kick_max max v(xdut.xcore.pr) from=20n to=220n
meas tran kick_min min v(xdut.xcore.pr) from=20n to=220n
meas tran iout_max max i(vout) from=1.02u to=1.22u
meas tran iout_min min i(vout) from=1.02u to=1.22u
let ring = (pr_max - pr_min)*1e3
let kick = (kick_max - kick_min)*1e3
let iout_ring = (iout_max - iout_min)*1e6
let ring_share = ring/kick*100
echo "kick_pp_mv = $&kick"
echo "ring_pp_mv = $&ring"
echo "ring_pct = $&ring_share"
echo "iout_ring_pp_ua = $&iout_ring"
.endc
.end
