* ---------------------------------------------------------------------------
* issrim.spice   Issrim RMS detector macro, block instances
* ---------------------------------------------------------------------------

.subckt issrim VDD VSS INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0

* bias and references
xbias    VDD VSS IBIAS EN ibgm ibrn ibrp ibcn ibcp ibdac bleed     bias

* signal path
xgm      VDD VSS INP INN ibgm isp isn                             gm
xrect    VDD VSS isp isn ibrn ibrp ix                             rect
xsteer   VDD VSS TEST ix IXT bleed IWT b3 iw                      core_steer
xcbias   VDD VSS ibcn ibcp pc nc vs                               core_bias
xcore    VDD VSS EN ibcn ibcp pc nc vs vc b3 iw bleed vl vf IOUT  core
xlpf     VDD vl vf                                                lpf

* compensation trim
xtrimdac VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vs ibdac vc    trimdac

* offset null
xofsdac  VDD VSS ibgm OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 isp isn      offsetdac

.ends issrim
