* tolmir: levels above the leaves

* break pairs brought out
* FB_DIV/FB_AMP voltage loop, IREF_SRC/IREF_CMP shunt loop,
* EQ_OUT/EQ_GATE equaliser, FVF_OUT/FVF_GATE flipped-voltage follower,
* OVP_TAP/OVP_IN overvoltage clamp
.subckt tolmir_open VIN VOUT TAP VREF VOFS AGND PGND
+ FB_DIV FB_AMP IREF_SRC IREF_CMP EQ_OUT EQ_GATE FVF_OUT FVF_GATE OVP_TAP OVP_IN
xbias VIN AGND PGND G H IB_EA IB_BUF IB_EQ IB_CMP IB_FVF tolmir_bias
xea VIN AGND VREF FB_AMP G IB_EA IB_BUF tolmir_ea
xcore VIN G VOUT ISNS AGND IB_EQ EQ_OUT EQ_GATE tolmir_core
xshunt VIN VOUT ISNS IREF_CMP AGND PGND H IB_CMP tolmir_shunt
xr3 VIN VOFS IREF_SRC AGND IB_FVF FVF_OUT FVF_GATE tolmir_r3
xdiv VOUT TAP FB_DIV AGND tolmir_div
xclamp VIN AGND PGND VREF FB_AMP G H IB_CMP tolmir_clamp
xovp VIN AGND PGND VREF OVP_TAP OVP_IN IB_CMP tolmir_ovp
.ends

.subckt tolmir VIN VOUT TAP VREF VOFS AGND PGND
xopen VIN VOUT TAP VREF VOFS AGND PGND FB FB IREF IREF EQ EQ FVF FVF
+ OVP OVP tolmir_open
.ends
