power-down supply current with full-scale input
* ---------------------------------------------------------------------------
* pd.sp   power-down current
* ---------------------------------------------------------------------------
.include spice/issrim.spice

* supply, enable low, bias source gated off with it
vdd     VDD     0   {vdd}
ven     en_s    0   0
ren     en_s    EN  1k
bibias  0       IBIAS  i = {10u / vdd} * max(v(en_s), 0)
vtest   test_s  0   0
rtest   test_s  TEST 1k
* trim code 20, the nominal part's; offset code 0
vtrim4  TRIM4   0   {vdd}
vtrim   TRIM    0   0
ixt     0       IXT 0
iwt     0       IWT 0

* 250 mV peak differential at 500 kHz
vinp    inp_s   0   dc 0.5 sin(0.5  0.125 500k)
vinn    inn_s   0   dc 0.5 sin(0.5 -0.125 500k)
rinp    inp_s   INP 1k
rinn    inn_s   INN 1k

* next stage
rload   IOUT    iout_s 5k
vout    iout_s  0   0.6

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM TRIM4 TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM issrim

* Idle current is taken from a transient, because a failed operating point
* silently becomes a transient one.
.control
set num_threads=1
save i(vdd)
tran 10n 40u 0 20n
meas tran idd avg i(vdd) from=20u to=40u
let ipd = abs(idd)*1e6
echo "ipd_ua = $&ipd"
.endc
.end
