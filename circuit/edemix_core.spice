* Mixer core
.subckt edemix_core D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39 IREF RANGE OUTP OUTN VDDA VDDD VSS

* Bias mirror at the star centre
XBIAS IREF RANGE VBN VBC VDDA VSS edemix_bias

* Estimate the star legs
* Slices sit in one row at a 145 um pitch (the drawn slice is 138.5 um wide)
* with the bias block beside slice 2. Resistors are metal estimates at
* 88 mohm/sq (Metal2 and Metal3), not kit devices. VSS legs are widened with
* their length so every leg is about 10 squares.
RVSS0 VSS VSS0 0.880 ; Metal3 320 um by 32 um
RVBN0 VBN VBN0 28.16 ; Metal2 320 um by 1 um
RVBC0 VBC VBC0 28.16 ; Metal2 320 um by 1 um
CVBN0 VBN0 VSS 32f ; 0.1 fF/um of line
CVBC0 VBC0 VSS 32f ; 0.1 fF/um of line
RVSS1 VSS VSS1 0.880 ; Metal3 175 um by 17.5 um
RVBN1 VBN VBN1 15.40 ; Metal2 175 um by 1 um
RVBC1 VBC VBC1 15.40 ; Metal2 175 um by 1 um
CVBN1 VBN1 VSS 17.5f ; 0.1 fF/um of line
CVBC1 VBC1 VSS 17.5f ; 0.1 fF/um of line
RVSS2 VSS VSS2 0.880 ; Metal3 40 um by 4 um
RVBN2 VBN VBN2 3.52 ; Metal2 40 um by 1 um
RVBC2 VBC VBC2 3.52 ; Metal2 40 um by 1 um
CVBN2 VBN2 VSS 4f ; 0.1 fF/um of line
CVBC2 VBC2 VSS 4f ; 0.1 fF/um of line
RVSS3 VSS VSS3 0.880 ; Metal3 175 um by 17.5 um
RVBN3 VBN VBN3 15.40 ; Metal2 175 um by 1 um
RVBC3 VBC VBC3 15.40 ; Metal2 175 um by 1 um
CVBN3 VBN3 VSS 17.5f ; 0.1 fF/um of line
CVBC3 VBC3 VSS 17.5f ; 0.1 fF/um of line
RVSS4 VSS VSS4 0.880 ; Metal3 320 um by 32 um
RVBN4 VBN VBN4 28.16 ; Metal2 320 um by 1 um
RVBC4 VBC VBC4 28.16 ; Metal2 320 um by 1 um
CVBN4 VBN4 VSS 32f ; 0.1 fF/um of line
CVBC4 VBC4 VSS 32f ; 0.1 fF/um of line

* Phase slice 0
XSLICE0 VBN0 VBC0 IV0_0 IV1_0 IV2_0 IV3_0 IW0_0 IW1_0 IW2_0 IW3_0 VSS0 edemix_slice
XDECN0 VBN0 VSS0 cap_cmim w=36u l=36u ; 1.9 pF MIM beside the array holds VBN against switching kicks
XDECC0 VBC0 VSS0 cap_cmim w=36u l=36u ; same for VBC, which the cascode gates load
CIV0_0 IV0_0 VSS 6f ; 60 um of Metal2 to the switch block
CIV1_0 IV1_0 VSS 6f ; 60 um of Metal2 to the switch block
CIV2_0 IV2_0 VSS 6f ; 60 um of Metal2 to the switch block
CIV3_0 IV3_0 VSS 6f ; 60 um of Metal2 to the switch block
CIW0_0 IW0_0 VSS 6f ; 60 um of Metal2 to the switch block
CIW1_0 IW1_0 VSS 6f ; 60 um of Metal2 to the switch block
CIW2_0 IW2_0 VSS 6f ; 60 um of Metal2 to the switch block
CIW3_0 IW3_0 VSS 6f ; 60 um of Metal2 to the switch block
XSWITCH0 D0 D1 D2 D3 D4 D5 D6 D7 IV0_0 IV1_0 IV2_0 IV3_0 IW0_0 IW1_0 IW2_0 IW3_0 OUTP OUTN VDDA VDDD VSS edemix_switch

* Phase slice 1
XSLICE1 VBN1 VBC1 IV0_1 IV1_1 IV2_1 IV3_1 IW0_1 IW1_1 IW2_1 IW3_1 VSS1 edemix_slice
XDECN1 VBN1 VSS1 cap_cmim w=36u l=36u ; 1.9 pF MIM beside the array holds VBN against switching kicks
XDECC1 VBC1 VSS1 cap_cmim w=36u l=36u ; same for VBC, which the cascode gates load
CIV0_1 IV0_1 VSS 6f ; 60 um of Metal2 to the switch block
CIV1_1 IV1_1 VSS 6f ; 60 um of Metal2 to the switch block
CIV2_1 IV2_1 VSS 6f ; 60 um of Metal2 to the switch block
CIV3_1 IV3_1 VSS 6f ; 60 um of Metal2 to the switch block
CIW0_1 IW0_1 VSS 6f ; 60 um of Metal2 to the switch block
CIW1_1 IW1_1 VSS 6f ; 60 um of Metal2 to the switch block
CIW2_1 IW2_1 VSS 6f ; 60 um of Metal2 to the switch block
CIW3_1 IW3_1 VSS 6f ; 60 um of Metal2 to the switch block
XSWITCH1 D8 D9 D10 D11 D12 D13 D14 D15 IV0_1 IV1_1 IV2_1 IV3_1 IW0_1 IW1_1 IW2_1 IW3_1 OUTP OUTN VDDA VDDD VSS edemix_switch

* Phase slice 2
XSLICE2 VBN2 VBC2 IV0_2 IV1_2 IV2_2 IV3_2 IW0_2 IW1_2 IW2_2 IW3_2 VSS2 edemix_slice
XDECN2 VBN2 VSS2 cap_cmim w=36u l=36u ; 1.9 pF MIM beside the array holds VBN against switching kicks
XDECC2 VBC2 VSS2 cap_cmim w=36u l=36u ; same for VBC, which the cascode gates load
CIV0_2 IV0_2 VSS 6f ; 60 um of Metal2 to the switch block
CIV1_2 IV1_2 VSS 6f ; 60 um of Metal2 to the switch block
CIV2_2 IV2_2 VSS 6f ; 60 um of Metal2 to the switch block
CIV3_2 IV3_2 VSS 6f ; 60 um of Metal2 to the switch block
CIW0_2 IW0_2 VSS 6f ; 60 um of Metal2 to the switch block
CIW1_2 IW1_2 VSS 6f ; 60 um of Metal2 to the switch block
CIW2_2 IW2_2 VSS 6f ; 60 um of Metal2 to the switch block
CIW3_2 IW3_2 VSS 6f ; 60 um of Metal2 to the switch block
XSWITCH2 D16 D17 D18 D19 D20 D21 D22 D23 IV0_2 IV1_2 IV2_2 IV3_2 IW0_2 IW1_2 IW2_2 IW3_2 OUTP OUTN VDDA VDDD VSS edemix_switch

* Phase slice 3
XSLICE3 VBN3 VBC3 IV0_3 IV1_3 IV2_3 IV3_3 IW0_3 IW1_3 IW2_3 IW3_3 VSS3 edemix_slice
XDECN3 VBN3 VSS3 cap_cmim w=36u l=36u ; 1.9 pF MIM beside the array holds VBN against switching kicks
XDECC3 VBC3 VSS3 cap_cmim w=36u l=36u ; same for VBC, which the cascode gates load
CIV0_3 IV0_3 VSS 6f ; 60 um of Metal2 to the switch block
CIV1_3 IV1_3 VSS 6f ; 60 um of Metal2 to the switch block
CIV2_3 IV2_3 VSS 6f ; 60 um of Metal2 to the switch block
CIV3_3 IV3_3 VSS 6f ; 60 um of Metal2 to the switch block
CIW0_3 IW0_3 VSS 6f ; 60 um of Metal2 to the switch block
CIW1_3 IW1_3 VSS 6f ; 60 um of Metal2 to the switch block
CIW2_3 IW2_3 VSS 6f ; 60 um of Metal2 to the switch block
CIW3_3 IW3_3 VSS 6f ; 60 um of Metal2 to the switch block
XSWITCH3 D24 D25 D26 D27 D28 D29 D30 D31 IV0_3 IV1_3 IV2_3 IV3_3 IW0_3 IW1_3 IW2_3 IW3_3 OUTP OUTN VDDA VDDD VSS edemix_switch

* Phase slice 4
XSLICE4 VBN4 VBC4 IV0_4 IV1_4 IV2_4 IV3_4 IW0_4 IW1_4 IW2_4 IW3_4 VSS4 edemix_slice
XDECN4 VBN4 VSS4 cap_cmim w=36u l=36u ; 1.9 pF MIM beside the array holds VBN against switching kicks
XDECC4 VBC4 VSS4 cap_cmim w=36u l=36u ; same for VBC, which the cascode gates load
CIV0_4 IV0_4 VSS 6f ; 60 um of Metal2 to the switch block
CIV1_4 IV1_4 VSS 6f ; 60 um of Metal2 to the switch block
CIV2_4 IV2_4 VSS 6f ; 60 um of Metal2 to the switch block
CIV3_4 IV3_4 VSS 6f ; 60 um of Metal2 to the switch block
CIW0_4 IW0_4 VSS 6f ; 60 um of Metal2 to the switch block
CIW1_4 IW1_4 VSS 6f ; 60 um of Metal2 to the switch block
CIW2_4 IW2_4 VSS 6f ; 60 um of Metal2 to the switch block
CIW3_4 IW3_4 VSS 6f ; 60 um of Metal2 to the switch block
XSWITCH4 D32 D33 D34 D35 D36 D37 D38 D39 IV0_4 IV1_4 IV2_4 IV3_4 IW0_4 IW1_4 IW2_4 IW3_4 OUTP OUTN VDDA VDDD VSS edemix_switch

* Output loads
XLOAD OUTP OUTN VDDA edemix_load

* Estimate the long wires
* Outputs run 725 um on 2 um Metal4 along the switch row, bits 50 um from the cell row.
COUTP OUTP VSS 80f ; 725 um at 0.11 fF/um
COUTN OUTN VSS 80f ; 725 um at 0.11 fF/um
CD0 D0 VSS 5f ; 50 um at 0.1 fF/um
CD1 D1 VSS 5f ; 50 um at 0.1 fF/um
CD2 D2 VSS 5f ; 50 um at 0.1 fF/um
CD3 D3 VSS 5f ; 50 um at 0.1 fF/um
CD4 D4 VSS 5f ; 50 um at 0.1 fF/um
CD5 D5 VSS 5f ; 50 um at 0.1 fF/um
CD6 D6 VSS 5f ; 50 um at 0.1 fF/um
CD7 D7 VSS 5f ; 50 um at 0.1 fF/um
CD8 D8 VSS 5f ; 50 um at 0.1 fF/um
CD9 D9 VSS 5f ; 50 um at 0.1 fF/um
CD10 D10 VSS 5f ; 50 um at 0.1 fF/um
CD11 D11 VSS 5f ; 50 um at 0.1 fF/um
CD12 D12 VSS 5f ; 50 um at 0.1 fF/um
CD13 D13 VSS 5f ; 50 um at 0.1 fF/um
CD14 D14 VSS 5f ; 50 um at 0.1 fF/um
CD15 D15 VSS 5f ; 50 um at 0.1 fF/um
CD16 D16 VSS 5f ; 50 um at 0.1 fF/um
CD17 D17 VSS 5f ; 50 um at 0.1 fF/um
CD18 D18 VSS 5f ; 50 um at 0.1 fF/um
CD19 D19 VSS 5f ; 50 um at 0.1 fF/um
CD20 D20 VSS 5f ; 50 um at 0.1 fF/um
CD21 D21 VSS 5f ; 50 um at 0.1 fF/um
CD22 D22 VSS 5f ; 50 um at 0.1 fF/um
CD23 D23 VSS 5f ; 50 um at 0.1 fF/um
CD24 D24 VSS 5f ; 50 um at 0.1 fF/um
CD25 D25 VSS 5f ; 50 um at 0.1 fF/um
CD26 D26 VSS 5f ; 50 um at 0.1 fF/um
CD27 D27 VSS 5f ; 50 um at 0.1 fF/um
CD28 D28 VSS 5f ; 50 um at 0.1 fF/um
CD29 D29 VSS 5f ; 50 um at 0.1 fF/um
CD30 D30 VSS 5f ; 50 um at 0.1 fF/um
CD31 D31 VSS 5f ; 50 um at 0.1 fF/um
CD32 D32 VSS 5f ; 50 um at 0.1 fF/um
CD33 D33 VSS 5f ; 50 um at 0.1 fF/um
CD34 D34 VSS 5f ; 50 um at 0.1 fF/um
CD35 D35 VSS 5f ; 50 um at 0.1 fF/um
CD36 D36 VSS 5f ; 50 um at 0.1 fF/um
CD37 D37 VSS 5f ; 50 um at 0.1 fF/um
CD38 D38 VSS 5f ; 50 um at 0.1 fF/um
CD39 D39 VSS 5f ; 50 um at 0.1 fF/um
.ends edemix_core
