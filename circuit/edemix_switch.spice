* Steering switches
.subckt edemix_switch T0 T1 T2 T3 T4 T5 T6 T7 C0 C1 C2 C3 C4 C5 C6 C7 IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 OUTP OUTN VDDA VDDD VSS

* Each bit arrives as a true rail T and a complement rail C. T drives GP and C
* drives GN through identical chains, an inverter on VDDD and then a last stage
* on VDDA, so every transition is one rising and one falling gate and the
* logic's rise-fall difference cancels. The last stage's high level comes from
* VDDA, so a pair's gate never rises above VDDA.
*
* Within a chain the rising gate starts first and the falling one follows with
* a matched slope, so the pair crosses high (make before break) and a skew
* between T and C moves the crossing little. The slow edges make every gate
* sensitive to its load, so each gate carries 114 units of gate, its pair's
* own units and dummies to VSS. A real switch's gate follows its tail while
* the dummy's does not, and the fixed dummy share keeps that difference small
* at every corner. Each dummy is 23 fingers whose total width equals that of
* its units of 0.46 um, so the drawn gate area is the schematic's.

* Steer V0 of 1 unit
XP0 OUTP GP0 IV0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN0 OUTN GN0 IV0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; mirror of XP0
XDP0 VSS GP0 VSS VSS sg13_lv_nmos w=2.26u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 113 units of 0.46 um merged into 23 fingers of the same gate area
XDN0 VSS GN0 VSS VSS sg13_lv_nmos w=2.26u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 113 units of 0.46 um merged into 23 fingers of the same gate area
XFP0P GP0 TB0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3 ; pull-up, faster than the pull-down
XFP0N GP0 TB0 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3 ; long weak pull-down sets the falling slope
XFN0P GN0 CB0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3 ; same as XFP0P
XFN0N GN0 CB0 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3 ; same as XFP0N
XIT0P TB0 T0 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3 ; slow rise delays the falling gate
XIT0N TB0 T0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3 ; fast fall starts the rising gate
XIC0P CB0 C0 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3 ; same as XIT0P
XIC0N CB0 C0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3 ; same as XIT0N

* Steer V1 of 6 units
XP1 OUTP GP1 IV1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN1 OUTN GN1 IV1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; mirror of XP1
XDP1 VSS GP1 VSS VSS sg13_lv_nmos w=2.16u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 108 units of 0.46 um merged into 23 fingers of the same gate area
XDN1 VSS GN1 VSS VSS sg13_lv_nmos w=2.16u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 108 units of 0.46 um merged into 23 fingers of the same gate area
XFP1P GP1 TB1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFP1N GP1 TB1 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XFN1P GN1 CB1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFN1N GN1 CB1 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XIT1P TB1 T1 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIT1N TB1 T1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XIC1P CB1 C1 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIC1N CB1 C1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3

* Steer V2 of 10 units
XP2 OUTP GP2 IV2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN2 OUTN GN2 IV2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; mirror of XP2
XDP2 VSS GP2 VSS VSS sg13_lv_nmos w=2.08u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 104 units of 0.46 um merged into 23 fingers of the same gate area
XDN2 VSS GN2 VSS VSS sg13_lv_nmos w=2.08u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 104 units of 0.46 um merged into 23 fingers of the same gate area
XFP2P GP2 TB2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFP2N GP2 TB2 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XFN2P GN2 CB2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFN2N GN2 CB2 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XIT2P TB2 T2 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIT2N TB2 T2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XIC2P CB2 C2 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIC2N CB2 C2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3

* Steer V3 of 38 units
XP3 OUTP GP3 IV3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN3 OUTN GN3 IV3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; mirror of XP3
XDP3 VSS GP3 VSS VSS sg13_lv_nmos w=1.52u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 76 units of 0.46 um merged into 23 fingers of the same gate area
XDN3 VSS GN3 VSS VSS sg13_lv_nmos w=1.52u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 76 units of 0.46 um merged into 23 fingers of the same gate area
XFP3P GP3 TB3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFP3N GP3 TB3 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XFN3P GN3 CB3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFN3N GN3 CB3 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XIT3P TB3 T3 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIT3N TB3 T3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XIC3P CB3 C3 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIC3N CB3 C3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3

* Steer W0 of 1 unit
XP4 OUTP GP4 IW0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN4 OUTN GN4 IW0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; mirror of XP4
XDP4 VSS GP4 VSS VSS sg13_lv_nmos w=2.26u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 113 units of 0.46 um merged into 23 fingers of the same gate area
XDN4 VSS GN4 VSS VSS sg13_lv_nmos w=2.26u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 113 units of 0.46 um merged into 23 fingers of the same gate area
XFP4P GP4 TB4 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFP4N GP4 TB4 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XFN4P GN4 CB4 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFN4N GN4 CB4 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XIT4P TB4 T4 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIT4N TB4 T4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XIC4P CB4 C4 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIC4N CB4 C4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3

* Steer W1 of 6 units
XP5 OUTP GP5 IW1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN5 OUTN GN5 IW1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; mirror of XP5
XDP5 VSS GP5 VSS VSS sg13_lv_nmos w=2.16u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 108 units of 0.46 um merged into 23 fingers of the same gate area
XDN5 VSS GN5 VSS VSS sg13_lv_nmos w=2.16u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 108 units of 0.46 um merged into 23 fingers of the same gate area
XFP5P GP5 TB5 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFP5N GP5 TB5 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XFN5P GN5 CB5 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFN5N GN5 CB5 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XIT5P TB5 T5 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIT5N TB5 T5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XIC5P CB5 C5 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIC5N CB5 C5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3

* Steer W2 of 10 units
XP6 OUTP GP6 IW2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN6 OUTN GN6 IW2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; mirror of XP6
XDP6 VSS GP6 VSS VSS sg13_lv_nmos w=2.08u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 104 units of 0.46 um merged into 23 fingers of the same gate area
XDN6 VSS GN6 VSS VSS sg13_lv_nmos w=2.08u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 104 units of 0.46 um merged into 23 fingers of the same gate area
XFP6P GP6 TB6 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFP6N GP6 TB6 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XFN6P GN6 CB6 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFN6N GN6 CB6 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XIT6P TB6 T6 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIT6N TB6 T6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XIC6P CB6 C6 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIC6N CB6 C6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3

* Steer W3 of 38 units
XP7 OUTP GP7 IW3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN7 OUTN GN7 IW3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; mirror of XP7
XDP7 VSS GP7 VSS VSS sg13_lv_nmos w=1.52u l=0.3u ng=1 m=23 ; dummy gate fills GP to 114 units, 76 units of 0.46 um merged into 23 fingers of the same gate area
XDN7 VSS GN7 VSS VSS sg13_lv_nmos w=1.52u l=0.3u ng=1 m=23 ; dummy gate fills GN to 114 units, 76 units of 0.46 um merged into 23 fingers of the same gate area
XFP7P GP7 TB7 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFP7N GP7 TB7 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XFN7P GN7 CB7 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3
XFN7N GN7 CB7 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 m=3
XIT7P TB7 T7 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIT7N TB7 T7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XIC7P CB7 C7 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 m=3
XIC7N CB7 C7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
.ends edemix_switch
