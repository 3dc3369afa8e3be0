* Mixer core
.subckt edemix_core T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 C32 C33 C34 C35 C36 C37 C38 C39 IREF RANGE OUTP OUTN VDDA VDDD VSS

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
XSWITCH0 T0 T1 T2 T3 T4 T5 T6 T7 C0 C1 C2 C3 C4 C5 C6 C7 IV0_0 IV1_0 IV2_0 IV3_0 IW0_0 IW1_0 IW2_0 IW3_0 OUTP OUTN VDDA VDDD VSS edemix_switch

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
XSWITCH1 T8 T9 T10 T11 T12 T13 T14 T15 C8 C9 C10 C11 C12 C13 C14 C15 IV0_1 IV1_1 IV2_1 IV3_1 IW0_1 IW1_1 IW2_1 IW3_1 OUTP OUTN VDDA VDDD VSS edemix_switch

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
XSWITCH2 T16 T17 T18 T19 T20 T21 T22 T23 C16 C17 C18 C19 C20 C21 C22 C23 IV0_2 IV1_2 IV2_2 IV3_2 IW0_2 IW1_2 IW2_2 IW3_2 OUTP OUTN VDDA VDDD VSS edemix_switch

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
XSWITCH3 T24 T25 T26 T27 T28 T29 T30 T31 C24 C25 C26 C27 C28 C29 C30 C31 IV0_3 IV1_3 IV2_3 IV3_3 IW0_3 IW1_3 IW2_3 IW3_3 OUTP OUTN VDDA VDDD VSS edemix_switch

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
XSWITCH4 T32 T33 T34 T35 T36 T37 T38 T39 C32 C33 C34 C35 C36 C37 C38 C39 IV0_4 IV1_4 IV2_4 IV3_4 IW0_4 IW1_4 IW2_4 IW3_4 OUTP OUTN VDDA VDDD VSS edemix_switch

* Output loads
XLOAD OUTP OUTN VDDA VSS edemix_load

* Estimate the long wires
* The drawn slice, switch blocks and loads carry their own wiring in their
* extractions, so these are only the wires between blocks, which no drawing
* holds yet. Outputs run 725 um on 2 um Metal4 along the switch row, rails
* 50 um from the cell row to each switch block's edge.
COUTP OUTP VSS 80f ; 725 um at 0.11 fF/um
COUTN OUTN VSS 80f ; 725 um at 0.11 fF/um
CT0 T0 VSS 5f ; 50 um at 0.1 fF/um
CT1 T1 VSS 5f ; 50 um at 0.1 fF/um
CT2 T2 VSS 5f ; 50 um at 0.1 fF/um
CT3 T3 VSS 5f ; 50 um at 0.1 fF/um
CT4 T4 VSS 5f ; 50 um at 0.1 fF/um
CT5 T5 VSS 5f ; 50 um at 0.1 fF/um
CT6 T6 VSS 5f ; 50 um at 0.1 fF/um
CT7 T7 VSS 5f ; 50 um at 0.1 fF/um
CT8 T8 VSS 5f ; 50 um at 0.1 fF/um
CT9 T9 VSS 5f ; 50 um at 0.1 fF/um
CT10 T10 VSS 5f ; 50 um at 0.1 fF/um
CT11 T11 VSS 5f ; 50 um at 0.1 fF/um
CT12 T12 VSS 5f ; 50 um at 0.1 fF/um
CT13 T13 VSS 5f ; 50 um at 0.1 fF/um
CT14 T14 VSS 5f ; 50 um at 0.1 fF/um
CT15 T15 VSS 5f ; 50 um at 0.1 fF/um
CT16 T16 VSS 5f ; 50 um at 0.1 fF/um
CT17 T17 VSS 5f ; 50 um at 0.1 fF/um
CT18 T18 VSS 5f ; 50 um at 0.1 fF/um
CT19 T19 VSS 5f ; 50 um at 0.1 fF/um
CT20 T20 VSS 5f ; 50 um at 0.1 fF/um
CT21 T21 VSS 5f ; 50 um at 0.1 fF/um
CT22 T22 VSS 5f ; 50 um at 0.1 fF/um
CT23 T23 VSS 5f ; 50 um at 0.1 fF/um
CT24 T24 VSS 5f ; 50 um at 0.1 fF/um
CT25 T25 VSS 5f ; 50 um at 0.1 fF/um
CT26 T26 VSS 5f ; 50 um at 0.1 fF/um
CT27 T27 VSS 5f ; 50 um at 0.1 fF/um
CT28 T28 VSS 5f ; 50 um at 0.1 fF/um
CT29 T29 VSS 5f ; 50 um at 0.1 fF/um
CT30 T30 VSS 5f ; 50 um at 0.1 fF/um
CT31 T31 VSS 5f ; 50 um at 0.1 fF/um
CT32 T32 VSS 5f ; 50 um at 0.1 fF/um
CT33 T33 VSS 5f ; 50 um at 0.1 fF/um
CT34 T34 VSS 5f ; 50 um at 0.1 fF/um
CT35 T35 VSS 5f ; 50 um at 0.1 fF/um
CT36 T36 VSS 5f ; 50 um at 0.1 fF/um
CT37 T37 VSS 5f ; 50 um at 0.1 fF/um
CT38 T38 VSS 5f ; 50 um at 0.1 fF/um
CT39 T39 VSS 5f ; 50 um at 0.1 fF/um
CC0 C0 VSS 5f ; 50 um at 0.1 fF/um
CC1 C1 VSS 5f ; 50 um at 0.1 fF/um
CC2 C2 VSS 5f ; 50 um at 0.1 fF/um
CC3 C3 VSS 5f ; 50 um at 0.1 fF/um
CC4 C4 VSS 5f ; 50 um at 0.1 fF/um
CC5 C5 VSS 5f ; 50 um at 0.1 fF/um
CC6 C6 VSS 5f ; 50 um at 0.1 fF/um
CC7 C7 VSS 5f ; 50 um at 0.1 fF/um
CC8 C8 VSS 5f ; 50 um at 0.1 fF/um
CC9 C9 VSS 5f ; 50 um at 0.1 fF/um
CC10 C10 VSS 5f ; 50 um at 0.1 fF/um
CC11 C11 VSS 5f ; 50 um at 0.1 fF/um
CC12 C12 VSS 5f ; 50 um at 0.1 fF/um
CC13 C13 VSS 5f ; 50 um at 0.1 fF/um
CC14 C14 VSS 5f ; 50 um at 0.1 fF/um
CC15 C15 VSS 5f ; 50 um at 0.1 fF/um
CC16 C16 VSS 5f ; 50 um at 0.1 fF/um
CC17 C17 VSS 5f ; 50 um at 0.1 fF/um
CC18 C18 VSS 5f ; 50 um at 0.1 fF/um
CC19 C19 VSS 5f ; 50 um at 0.1 fF/um
CC20 C20 VSS 5f ; 50 um at 0.1 fF/um
CC21 C21 VSS 5f ; 50 um at 0.1 fF/um
CC22 C22 VSS 5f ; 50 um at 0.1 fF/um
CC23 C23 VSS 5f ; 50 um at 0.1 fF/um
CC24 C24 VSS 5f ; 50 um at 0.1 fF/um
CC25 C25 VSS 5f ; 50 um at 0.1 fF/um
CC26 C26 VSS 5f ; 50 um at 0.1 fF/um
CC27 C27 VSS 5f ; 50 um at 0.1 fF/um
CC28 C28 VSS 5f ; 50 um at 0.1 fF/um
CC29 C29 VSS 5f ; 50 um at 0.1 fF/um
CC30 C30 VSS 5f ; 50 um at 0.1 fF/um
CC31 C31 VSS 5f ; 50 um at 0.1 fF/um
CC32 C32 VSS 5f ; 50 um at 0.1 fF/um
CC33 C33 VSS 5f ; 50 um at 0.1 fF/um
CC34 C34 VSS 5f ; 50 um at 0.1 fF/um
CC35 C35 VSS 5f ; 50 um at 0.1 fF/um
CC36 C36 VSS 5f ; 50 um at 0.1 fF/um
CC37 C37 VSS 5f ; 50 um at 0.1 fF/um
CC38 C38 VSS 5f ; 50 um at 0.1 fF/um
CC39 C39 VSS 5f ; 50 um at 0.1 fF/um
.ends edemix_core
