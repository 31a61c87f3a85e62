output noise at 125 mV DC, 10 Hz to 100 kHz
* ---------------------------------------------------------------------------
* noise.sp   output current noise
* ---------------------------------------------------------------------------
.include spice/issrim.spice

* supply, bias and logic
vdd     VDD     0   {vdd}
ibias   0       IBIAS 10u
ven     EN      0   {vdd}
vtest   TEST    0   0
* trim code 20, the nominal part's; offset code 0
vtrim4  TRIM4   0   {vdd}
vtrim   TRIM    0   0
ixt     0       IXT 0
iwt     0       IWT 0

* 125 mV DC differential input
vinp    inp_s   0   dc 0.5625 ac 1
vinn    inn_s   0   0.4375
rinp    inp_s   INP 1k
rinn    inn_s   INN 1k

* next stage, with a noiseless current sense
rload   IOUT    iout_s 5k
vout    iout_s  0   0.6
hsense  sense   0   vout 1

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM TRIM4 TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM issrim

.control
set num_threads=1
noise v(sense) vinp dec 20 10 100k
* ngspice integrates the output noise to an rms value in noise2
setplot noise2
let in_rms = onoise_total*1e9
echo "in_rms_na = $&in_rms"
.endc
.end
