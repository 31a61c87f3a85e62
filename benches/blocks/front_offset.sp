ix offset of gm and rect against DC of both polarities
* ---------------------------------------------------------------------------
* front_offset.sp   ix for DC inputs of +-176.8 mV, one mismatch sample
* ---------------------------------------------------------------------------
.include cells.spice

* supply and bias
vdd     VDD     0    1.8
ibias   0       IBIAS 10u
ven     EN      0    1.8
xbias   VDD 0 IBIAS EN ibgm ibrn ibrp ibcn ibcp ibdac bleed bias

* other bias outputs parked at their loads' levels
vcn     ibcn    0    0.9
vcp     ibcp    0    0.5
vdac    ibdac   0    0.5
vbleed  bleed   0    0.9

* DC input of 176.8 mV, the RMS of a 250 mV peak sine
vinp    INP     0    0.588388
vinn    INN     0    0.411612
xgm     VDD 0 INP INN ibgm isp isn gm
xrect   VDD 0 isp isn ibrn ibrp ix rect

* core input node
vix     ix      0    1.3

.control
set num_threads=1
op
let ix_positive = i(vix)
alter vinp dc = 0.411612
alter vinn dc = 0.588388
op
let ix_negative = i(vix)
let ix_positive = op1.ix_positive
echo "ix_positive = $&ix_positive"
echo "ix_negative = $&ix_negative"
.endc
.end
