Start-up from enable with the control logic, 25 mV 50 kHz input
* ---------------------------------------------------------------------------
* startup.sp   whole-circuit start-up under the control logic
* ---------------------------------------------------------------------------
.include spice/issrim.spice

vdd     VDD     0   {vdd}

* ---------------------------------------------------------------------------
* receiver
* ---------------------------------------------------------------------------

* reset, enable request and idle register inputs
areceiver [clock_run rst_n en_req load test_in gain4 gain3 gain2 gain1 gain0
+          ofs5 ofs4 ofs3 ofs2 ofs1 ofs0] receiver
.model receiver d_source(input_file="$ROOT/benches/startup.stim")

* 16 MHz clock
* A gated NAND ring keeps the clock on the event side, so its edges set no
* analog time points.
aclock  [clock_run clk] clk clock
.model clock d_nand(rise_delay=31.25n fall_delay=31.25n)

* ---------------------------------------------------------------------------
* control logic in Icarus
* ---------------------------------------------------------------------------

* Outputs leave Icarus 500 ns after their clock edge, longer than the largest
* analog step, because an output inside a step that Icarus has already passed
* makes ngspice cut the step back behind Icarus's time (a time reversal error).
* EN and READY carry the same delay, and every figure is timed from the EN pin.
actl    [clk rst_n en_req load gain4 gain3 gain2 gain1 gain0
+        ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 test_in]
+       [en_d ready_d trim4_d trim3_d trim2_d trim1_d trim0_d
+        ofs5_d ofs4_d ofs3_d ofs2_d ofs1_d ofs0_d test_d] issrim_ctl
.model issrim_ctl d_cosim delay=500n simulation="ivlng" sim_args=["$ROOT/build/rtl/issrim_ctl"]

* output drivers, 1.5 ns edges into 1 kOhm
adriver [en_d trim4_d trim3_d trim2_d trim1_d trim0_d
+        ofs5_d ofs4_d ofs3_d ofs2_d ofs1_d ofs0_d test_d ready_d]
+       [en_s trim4_s trim3_s trim2_s trim1_s trim0_s
+        ofs5_s ofs4_s ofs3_s ofs2_s ofs1_s ofs0_s test_s ready] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1.5n t_fall=1.5n)

ren     en_s    EN      1k
rtest   test_s  TEST    1k
rtrim4  trim4_s TRIM4   1k
rtrim3  trim3_s TRIM3   1k
rtrim2  trim2_s TRIM2   1k
rtrim1  trim1_s TRIM1   1k
rtrim0  trim0_s TRIM0   1k
rofs5   ofs5_s  OFS5    1k
rofs4   ofs4_s  OFS4    1k
rofs3   ofs3_s  OFS3    1k
rofs2   ofs2_s  OFS2    1k
rofs1   ofs1_s  OFS1    1k
rofs0   ofs0_s  OFS0    1k

* ---------------------------------------------------------------------------
* macro and its surroundings
* ---------------------------------------------------------------------------

* bias source gated by EN, as the chip's reference is
bibias  0       IBIAS  i = {10u / vdd} * max(v(en_s), 0)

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

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 issrim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
esave none
save i(vout) v(EN) v(ready)
tran 100n 2.52m 0 400n
let iout = i(vout)
let en = v(EN)
wrdata startup.dat iout en ready
rusage time
rusage totalcputime
.endc
.end
