* Steering switches
.subckt edemix_switch D0 D1 D2 D3 D4 D5 D6 D7 IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 OUTP OUTN VDDD VSS

* Steer V0 of 1 unit
XP0 OUTP GP0 IV0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN0 OUTN GN0 IV0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; mirror of XP0
XFP0P GP0 X0 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; strong pull-up, m near the square root of the unit count
XFP0N GP0 X0 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 ; weak pull-down puts the crossing high
XFN0P GN0 D0 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; same as XFP0P
XFN0N GN0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 ; same as XFP0N
XX0P X0 D0 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 ; fast inverter, the lag of GP0 behind GN0
XX0N X0 D0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1 ; balanced with XX0P

* Steer V1 of 6 units
XP1 OUTP GP1 IV1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN1 OUTN GN1 IV1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; mirror of XP1
XFP1P GP1 X1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=2 ; strong pull-up, m near the square root of the unit count
XFP1N GP1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=2 ; weak pull-down puts the crossing high
XFN1P GN1 D1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=2 ; same as XFP1P
XFN1N GN1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=2 ; same as XFP1N
XX1P X1 D1 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 ; fast inverter, the lag of GP1 behind GN1
XX1N X1 D1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1 ; balanced with XX1P

* Steer V2 of 10 units
XP2 OUTP GP2 IV2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN2 OUTN GN2 IV2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; mirror of XP2
XFP2P GP2 X2 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=3 ; strong pull-up, m near the square root of the unit count
XFP2N GP2 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=3 ; weak pull-down puts the crossing high
XFN2P GN2 D2 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=3 ; same as XFP2P
XFN2N GN2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=3 ; same as XFP2N
XX2P X2 D2 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=2 ; fast inverter, the lag of GP2 behind GN2
XX2N X2 D2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=2 ; balanced with XX2P

* Steer V3 of 38 units
XP3 OUTP GP3 IV3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN3 OUTN GN3 IV3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; mirror of XP3
XFP3P GP3 X3 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up, m near the square root of the unit count
XFP3N GP3 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN3P GN3 D3 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP3P
XFN3N GN3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP3N
XX3P X3 D3 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; fast inverter, the lag of GP3 behind GN3
XX3N X3 D3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; balanced with XX3P

* Steer W0 of 1 unit
XP4 OUTP GP4 IW0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN4 OUTN GN4 IW0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; mirror of XP4
XFP4P GP4 X4 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; strong pull-up, m near the square root of the unit count
XFP4N GP4 X4 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 ; weak pull-down puts the crossing high
XFN4P GN4 D4 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; same as XFP4P
XFN4N GN4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1 ; same as XFP4N
XX4P X4 D4 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 ; fast inverter, the lag of GP4 behind GN4
XX4N X4 D4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1 ; balanced with XX4P

* Steer W1 of 6 units
XP5 OUTP GP5 IW1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN5 OUTN GN5 IW1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; mirror of XP5
XFP5P GP5 X5 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=2 ; strong pull-up, m near the square root of the unit count
XFP5N GP5 X5 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=2 ; weak pull-down puts the crossing high
XFN5P GN5 D5 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=2 ; same as XFP5P
XFN5N GN5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=2 ; same as XFP5N
XX5P X5 D5 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 ; fast inverter, the lag of GP5 behind GN5
XX5N X5 D5 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1 ; balanced with XX5P

* Steer W2 of 10 units
XP6 OUTP GP6 IW2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN6 OUTN GN6 IW2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; mirror of XP6
XFP6P GP6 X6 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=3 ; strong pull-up, m near the square root of the unit count
XFP6N GP6 X6 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=3 ; weak pull-down puts the crossing high
XFN6P GN6 D6 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=3 ; same as XFP6P
XFN6N GN6 D6 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=3 ; same as XFP6N
XX6P X6 D6 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=2 ; fast inverter, the lag of GP6 behind GN6
XX6N X6 D6 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=2 ; balanced with XX6P

* Steer W3 of 38 units
XP7 OUTP GP7 IW3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN7 OUTN GN7 IW3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; mirror of XP7
XFP7P GP7 X7 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up, m near the square root of the unit count
XFP7N GP7 X7 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN7P GN7 D7 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP7P
XFN7N GN7 D7 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP7N
XX7P X7 D7 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; fast inverter, the lag of GP7 behind GN7
XX7N X7 D7 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; balanced with XX7P
.ends edemix_switch
