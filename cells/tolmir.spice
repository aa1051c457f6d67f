* tolmir: levels above the leaves

* tolmir_r3 holds the drawn tolmir_r3_array, so it is read here as a level
* above and is not listed as a cell, where it would hide the leaf's layout.
.include tolmir_r3.spice

* break pairs brought out
* FB_DIV/FB_AMP voltage loop, IREF_SRC/IREF_CMP shunt loop,
* EQ_OUT/EQ_GATE equaliser, FVF_OUT/FVF_GATE flipped-voltage follower,
* MSNS_OUT/MSNS_AMP monitor hold, USP_OUT/FB_DIV under-shunt injector,
* OVP_TAP/OVP_IN overvoltage clamp
.subckt tolmir_open VIN VOUT TAP VREF VOFS AGND PGND IMON
+ FB_DIV FB_AMP IREF_SRC IREF_CMP EQ_OUT EQ_GATE FVF_OUT FVF_GATE
+ MSNS_OUT MSNS_AMP USP_OUT OVP_TAP OVP_IN
xbias VIN AGND PGND G H IB_EA IB_BUF IB_EQ IB_CMP IB_FVF tolmir_bias
xea VIN AGND VREF FB_AMP G IB_EA IB_BUF tolmir_ea
xcore VIN G VOUT ISNS AGND IB_EQ EQ_OUT EQ_GATE tolmir_core
xshunt VIN VOUT ISNS IREF_CMP AGND H IB_CMP tolmir_shunt
xm4 VOUT H PGND MSNS_OUT tolmir_m4
xr3 VIN VOFS IREF_SRC AGND IB_FVF FVF_OUT FVF_GATE tolmir_r3
xdiv VOUT TAP FB_DIV AGND tolmir_div
xclamp VIN AGND PGND VREF FB_AMP G H IB_CMP tolmir_clamp
xmon VIN VOUT MSNS_OUT MSNS_AMP IMON MRG AGND IB_CMP tolmir_mon
xusp VIN MRG G USP_OUT AGND IB_CMP tolmir_usp
xovp VIN AGND VREF OVP_TAP OVP_IN IB_CMP OVP_CG tolmir_ovp
xovp_clamp VIN OVP_CG PGND tolmir_ovp_clamp
.ends

.subckt tolmir VIN VOUT TAP VREF VOFS AGND PGND IMON
xopen VIN VOUT TAP VREF VOFS AGND PGND IMON FB FB IREF IREF EQ EQ FVF FVF
+ MSNS MSNS FB OVP OVP tolmir_open
.ends
