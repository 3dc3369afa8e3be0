edemix slice weight ratios

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 vout=0.7

* Simulator settings
* Solve the operating point far more tightly than the row's 0.02 % bound.
.option reltol=1e-6 abstol=1e-15

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice

* Supplies
VDDA SUPA 0 {vdd}
RDDA SUPA VDDA 0.5

* Reference and range pin, high range
VREF SUPR 0 {vdd}
IREF SUPR IREF 100u
RREF SUPR IREF 10meg
VRANGE RANGESRC 0 {vddd}
RRANGE RANGESRC RANGE 1k

* Bias block and the slice
XBIAS IREF RANGE VBN VBC VDDA 0 edemix_bias
XDUT VBN VBC IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 0 edemix_slice

* Hold every output near its working level
VIV0 IV0 0 {vout}
VIV1 IV1 0 {vout}
VIV2 IV2 0 {vout}
VIV3 IV3 0 {vout}
VIW0 IW0 0 {vout}
VIW1 IW1 0 {vout}
VIW2 IW2 0 {vout}
VIW3 IW3 0 {vout}

.control
set numdgt=12
op

* Print each weight's current
* bench/slice_post.tcl reads the unit counts from the schematic and forms
* the figures from these lines.
let iv0_ua = -1e6 * i(viv0)
let iv1_ua = -1e6 * i(viv1)
let iv2_ua = -1e6 * i(viv2)
let iv3_ua = -1e6 * i(viv3)
let iw0_ua = -1e6 * i(viw0)
let iw1_ua = -1e6 * i(viw1)
let iw2_ua = -1e6 * i(viw2)
let iw3_ua = -1e6 * i(viw3)
print iv0_ua
print iv1_ua
print iv2_ua
print iv3_ua
print iw0_ua
print iw1_ua
print iw2_ua
print iw3_ua
.endc

.end
