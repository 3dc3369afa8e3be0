* Steering switches
.subckt edemix_switch D0 D1 D2 D3 D4 D5 D6 D7 IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 OUTP OUTN VDDA VDDD VSS

* Every bit has the same driver chain, sized for the 38-unit pair, and every gate
* carries 38 units of switch gate, real or dummy. The kit buffer and each stage
* behind it then see the same load for every weight, so all pairs steer together.
* GP goes through an inverter and GN through an always-on pass gate of the same delay,
* and the strong pull-ups with weak pull-downs of the last stage keep the crossing high.
* The last stage runs from VDDA, so a pair's gate-high level never exceeds VDDA.

* Steer V0 of 1 unit
XP0 OUTP GP0 IV0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN0 OUTN GN0 IV0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; mirror of XP0
XDP0 IV0 GP0 IV0 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=37 ; dummy gate on the tail fills GP to 38 units
XDN0 IV0 GN0 IV0 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=37 ; dummy gate on the tail fills GN to 38 units
XFP0P GP0 X0 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP0N GP0 X0 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN0P GN0 Y0 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP0P
XFN0N GN0 Y0 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP0N
XX0P X0 D0 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX0N X0 D0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX0P
XY0N D0 VDDD Y0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX0
XY0P D0 VSS Y0 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate

* Steer V1 of 6 units
XP1 OUTP GP1 IV1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN1 OUTN GN1 IV1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; mirror of XP1
XDP1 IV1 GP1 IV1 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=32 ; dummy gate on the tail fills GP to 38 units
XDN1 IV1 GN1 IV1 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=32 ; dummy gate on the tail fills GN to 38 units
XFP1P GP1 X1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP1N GP1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN1P GN1 Y1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP1P
XFN1N GN1 Y1 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP1N
XX1P X1 D1 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX1N X1 D1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX1P
XY1N D1 VDDD Y1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX1
XY1P D1 VSS Y1 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate

* Steer V2 of 10 units
XP2 OUTP GP2 IV2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN2 OUTN GN2 IV2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; mirror of XP2
XDP2 IV2 GP2 IV2 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=28 ; dummy gate on the tail fills GP to 38 units
XDN2 IV2 GN2 IV2 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=28 ; dummy gate on the tail fills GN to 38 units
XFP2P GP2 X2 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP2N GP2 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN2P GN2 Y2 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP2P
XFN2N GN2 Y2 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP2N
XX2P X2 D2 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX2N X2 D2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX2P
XY2N D2 VDDD Y2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX2
XY2P D2 VSS Y2 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate

* Steer V3 of 38 units
XP3 OUTP GP3 IV3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN3 OUTN GN3 IV3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; mirror of XP3
XFP3P GP3 X3 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP3N GP3 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN3P GN3 Y3 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP3P
XFN3N GN3 Y3 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP3N
XX3P X3 D3 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX3N X3 D3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX3P
XY3N D3 VDDD Y3 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX3
XY3P D3 VSS Y3 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate

* Steer W0 of 1 unit
XP4 OUTP GP4 IW0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN4 OUTN GN4 IW0 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1 ; mirror of XP4
XDP4 IW0 GP4 IW0 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=37 ; dummy gate on the tail fills GP to 38 units
XDN4 IW0 GN4 IW0 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=37 ; dummy gate on the tail fills GN to 38 units
XFP4P GP4 X4 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP4N GP4 X4 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN4P GN4 Y4 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP4P
XFN4N GN4 Y4 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP4N
XX4P X4 D4 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX4N X4 D4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX4P
XY4N D4 VDDD Y4 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX4
XY4P D4 VSS Y4 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate

* Steer W1 of 6 units
XP5 OUTP GP5 IW1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN5 OUTN GN5 IW1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=6 ; mirror of XP5
XDP5 IW1 GP5 IW1 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=32 ; dummy gate on the tail fills GP to 38 units
XDN5 IW1 GN5 IW1 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=32 ; dummy gate on the tail fills GN to 38 units
XFP5P GP5 X5 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP5N GP5 X5 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN5P GN5 Y5 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP5P
XFN5N GN5 Y5 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP5N
XX5P X5 D5 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX5N X5 D5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX5P
XY5N D5 VDDD Y5 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX5
XY5P D5 VSS Y5 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate

* Steer W2 of 10 units
XP6 OUTP GP6 IW2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN6 OUTN GN6 IW2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=10 ; mirror of XP6
XDP6 IW2 GP6 IW2 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=28 ; dummy gate on the tail fills GP to 38 units
XDN6 IW2 GN6 IW2 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 m=28 ; dummy gate on the tail fills GN to 38 units
XFP6P GP6 X6 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP6N GP6 X6 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN6P GN6 Y6 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP6P
XFN6N GN6 Y6 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP6N
XX6P X6 D6 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX6N X6 D6 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX6P
XY6N D6 VDDD Y6 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX6
XY6P D6 VSS Y6 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate

* Steer W3 of 38 units
XP7 OUTP GP7 IW3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; 1 um per unit holds Vgs under 0.55 V at ss, L 0.3 um for the lower threshold
XN7 OUTN GN7 IW3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=38 ; mirror of XP7
XFP7P GP7 X7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; strong pull-up for 38 units of gate
XFP7N GP7 X7 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; weak pull-down puts the crossing high
XFN7P GN7 Y7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=6 ; same as XFP7P
XFN7N GN7 Y7 VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 m=6 ; same as XFP7N
XX7P X7 D7 VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; inverter for GP, a fan-out of two into the last stage
XX7N X7 D7 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 ; balanced with XX7P
XY7N D7 VDDD Y7 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=3 ; always-on pass gate for GN, sized to the delay of XX7
XY7P D7 VSS Y7 VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=3 ; PMOS half of the pass gate
.ends edemix_switch
