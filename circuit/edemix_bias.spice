* Bias mirror
.subckt edemix_bias IREF RANGE VBN VBC VDDA VSS

* Set the cascode gate above VBN
* 100 uA across 2.2 kohm keeps the unit drain near 0.2 V at every corner and
* leaves the diode-side cascode about 30 mV of drain swing at ff, 105 C, low range.
XR VBC VBN VSS rppd w=1u l=8.5u b=0 ; 8.5 squares plus heads give 2.2 kohm
XRI IREF VBC VSS rppd w=1u l=1u b=0 ; about 300 ohm, keeps the pin apart from the VBC line

* Reference diode of 55 units
XC0 VBN VBC S0 VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=55 ; slice cascode per unit, so the unit drains match
XB0 S0 VBN VSS VSS sg13_lv_nmos w=2u l=8u ng=1 m=55 ; slice unit, so the ratio is 55 to 1

* Add three copies at low range
XC1 VBN VBC S1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=165 ; same density as XC0
XB1 S1 GATE VSS VSS sg13_lv_nmos w=2u l=8u ng=1 m=165 ; three copies of XB0, ratio falls by four

* Buffer RANGE on VDDA
XIP1 RANGEB RANGE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size
XIN1 RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size
XIP2 RANGEA RANGEB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size
XIN2 RANGEA RANGEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; static logic, minimum size

* Switch the copies at their gates
* A switch in the gate line carries no current, so the four branches stay equal.
XPASS GATE RANGEB VBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; charges 21 pF of copy gate well inside 1.5 us
XOFF GATE RANGEA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; only holds the copy gates at VSS
.ends edemix_bias
