* Bias mirror
.subckt edemix_bias IREF RANGE VBN VBC VDDA VSS

* Both devices of the reference stack are diode-connected at slice density, so
* the cascode holds its own gate voltage as drain swing at every corner and the
* unit drain sits at VBN, which is where every slice cascode puts its unit drain.
* A wide-swing bias cannot do this at ff, 105 C, where the unit's Vgs exceeds its
* saturation voltage by only about 0.1 V, less than the cascode alone needs.

* Separate the pin from VBC
XRI IREF VBC VSS rppd w=1u l=1u b=0 ; about 300 ohm, keeps the pin capacitance off the VBC line

* Reference stack of 55 units
XC0 VBC VBC VBN VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=55 ; slice cascode density, sets VBC one cascode Vgs above VBN
XB0 VBN VBN VSS VSS sg13_lv_nmos w=5u l=10u ng=1 m=55 ; slice unit, so the ratio is 55 to 1

* Copies of the stack at low range
* The copy cascodes keep over 50 mV of drain margin, so the few millivolts
* across the drain switch do not reach S1, which sits at VBN like the slice
* unit drains.
XC1 COPYDRAIN CASCODEGATE S1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=165 ; three copies of XC0
XB1 S1 UNITGATE VSS VSS sg13_lv_nmos w=5u l=10u ng=1 m=165 ; three copies of XB0, ratio falls by four

* Buffer RANGE on VDDA
XIP1 RANGEB RANGE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size
XIN1 RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size
XIP2 RANGEA RANGEB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size
XIN2 RANGEA RANGEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size

* Switch the copies
* At high range the drain switch opens and both gates of every copy go to VSS.
* With the gates alone off, the 165 copy units still drew 0.8 uA of the
* reference at ff, 105 C.
XDRAINN COPYDRAIN RANGEB VBC VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 ; drops under 10 mV with 75 uA at low range
XDRAINP COPYDRAIN RANGEA VBC VDDA sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ; PMOS half, VBC sits near the NMOS threshold at ss, -40 C
XPASSU UNITGATE RANGEB VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; charges the copy unit gates well inside 1.5 us
XOFFU UNITGATE RANGEA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; only holds the copy unit gates at VSS
XPASSCN CASCODEGATE RANGEB VBC VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; charges the copy cascode gates
XPASSCP CASCODEGATE RANGEA VBC VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; passes VBC at ss, -40 C where the NMOS alone is near threshold
XOFFC CASCODEGATE RANGEA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; only holds the copy cascode gates at VSS
.ends edemix_bias
