start-up from enable, 25 mV 50 kHz input, code 20
* ---------------------------------------------------------------------------
* startup.sp   start-up from enable
* ---------------------------------------------------------------------------
.include spice/issrim.spice

* supply and enable edge at 10 us
vdd     VDD     0   {vdd}
ven     en_s    0   pwl(0 0 10u 0 10.01u {vdd})
ren     en_s    EN  1k
vtest   test_s  0   0
rtest   test_s  TEST 1k

* bias source gated by EN, as the chip's reference is
bibias  0       IBIAS  i = {10u / vdd} * max(v(en_s), 0)

* trim code 20 (the nominal part's), offset code 0
vtrimh  trimh_s 0   {vdd}
vtrim   trim_s  0   0
rtrim4  trimh_s TRIM4 1k
rtrim3  trim_s  TRIM3 1k
rtrim2  trimh_s TRIM2 1k
rtrim1  trim_s  TRIM1 1k
rtrim0  trim_s  TRIM0 1k

* tester pins idle
ixt     0       IXT  0
iwt     0       IWT  0

* 25 mV peak differential at 50 kHz
vinp    inp_s   0   dc 0.5 sin(0.5  0.0125 50k)
vinn    inn_s   0   dc 0.5 sin(0.5 -0.0125 50k)
rinp    inp_s   INP 1k
rinn    inn_s   INN 1k

* next stage
rload   IOUT    iout_s 5k
vout    iout_s  0   0.6

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_s trim_s trim_s trim_s trim_s trim_s issrim

.control
set num_threads=1
save i(vout)
tran 100n 700u 0 200n
wrdata startup.dat i(vout)
.endc
.end
