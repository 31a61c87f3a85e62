ix offset of gm and rect against DC of both polarities
* ---------------------------------------------------------------------------
* front_offset.sp   ix for DC inputs of +-176.8 mV, one mismatch sample
* ---------------------------------------------------------------------------
.include header.spice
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

* offset DAC at code 0
* It is placed last, so that the other devices draw the same mismatch as
* before it was added.
vofs5   OFS5    0    0
vofs4   OFS4    0    0
vofs3   OFS3    0    0
vofs2   OFS2    0    0
vofs1   OFS1    0    0
vofs0   OFS0    0    0
xofsdac VDD 0 ibgm OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 isp isn offsetdac

.end
