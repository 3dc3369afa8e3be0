edemix switch drivers

* Defaults, overridden per corner and row
.param vdd=1.2 vddd=1.2 range_high=1

* Rail edges of the logic
* The ramps are the slowest output slews of the logic into the driver load at
* the slow, typical and fast Liberty corners (build/flow/edemix_slews.txt,
* 0.0893, 0.0577 and 0.0378 ns), each a full 0 to VDDD ramp of the 20 to 80 %
* slew over 0.6. The corner's VDDD picks one, since signoff appends the
* corner's parameters after the deck.
.param ramp_slow=0.149n ramp_typical=0.096n ramp_fast=0.063n
.param rail_ramp={vddd < 1.14 ? ramp_slow : (vddd < 1.26 ? ramp_typical : ramp_fast)}
.param rail_skew=0.2n
.param rail_wire=5f
.csparam rail_wire={rail_wire}
.csparam rail_skew={rail_skew}

* Offsets of a rail's ramp from its event
* A late rail crosses half of VDDD half a skew after the event, an early one
* half a skew before it, so the event sits at the mean of the two crossings.
.param ramp_begin={-rail_ramp/2} ramp_end={rail_ramp/2}
.param late_begin={(rail_skew-rail_ramp)/2} late_end={(rail_skew+rail_ramp)/2}
.param early_begin={(-rail_skew-rail_ramp)/2} early_end={(rail_ramp-rail_skew)/2}

* Simulator settings
* Hold the relative tolerance at 1e-4 and the step under 5 ps, so a crossing
* time is read to well under a picosecond against a 50 ps budget.
.option reltol=1e-4

* Models and cells, replaced by the signoff ones under signoff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/circuit/edemix_bias.spice
.include $ROOT/circuit/edemix_slice.spice
.include $ROOT/circuit/edemix_switch.spice
.include $ROOT/circuit/edemix_load.spice

* Supplies
VDDA SUPA 0 {vdd}
RDDA SUPA VDDA 0.5
VDDD SUPD 0 {vddd}
RDDD SUPD VDDD 0.5

* Sense the switch block's own supply currents
VSENSEA VDDA VDDASW 0
VSENSED VDDD VDDDSW 0

* Reference and range pin
IREF VDDA IREF 100u
RREF VDDA IREF 10meg
VRANGE RANGESRC 0 {range_high*vddd}
RRANGE RANGESRC RANGE 1k

* Drive the rails as the logic does
* Three rounds of six events, every 10 ns from 10 ns: T and C cross together
* in the first round, T 0.2 ns after C in the second and 0.2 ns before it in
* the third. In each round set A (V0, V3, W1, W2) toggles at every event. Set B
* (V1, V2, W0, W3) rises and falls with it at the first two events, then moves
* against it at the fourth and fifth, so each weight sees its own edge beside
* the opposite one.
VT0 T0 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {30n+ramp_begin} 0 {30n+ramp_end} {vddd} {40n+ramp_begin} {vddd}
+ {40n+ramp_end} 0 {50n+ramp_begin} 0 {50n+ramp_end} {vddd} {60n+ramp_begin} {vddd}
+ {60n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {90n+late_begin} 0 {90n+late_end} {vddd} {100n+late_begin} {vddd}
+ {100n+late_end} 0 {110n+late_begin} 0 {110n+late_end} {vddd} {120n+late_begin} {vddd}
+ {120n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {150n+early_begin} 0 {150n+early_end} {vddd} {160n+early_begin} {vddd}
+ {160n+early_end} 0 {170n+early_begin} 0 {170n+early_end} {vddd} {180n+early_begin} {vddd}
+ {180n+early_end} 0)
VC0 C0 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {30n+ramp_begin} {vddd} {30n+ramp_end} 0 {40n+ramp_begin} 0
+ {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd} {50n+ramp_end} 0 {60n+ramp_begin} 0
+ {60n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {90n+early_begin} {vddd} {90n+early_end} 0 {100n+early_begin} 0
+ {100n+early_end} {vddd} {110n+early_begin} {vddd} {110n+early_end} 0 {120n+early_begin} 0
+ {120n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {150n+late_begin} {vddd} {150n+late_end} 0 {160n+late_begin} 0
+ {160n+late_end} {vddd} {170n+late_begin} {vddd} {170n+late_end} 0 {180n+late_begin} 0
+ {180n+late_end} {vddd})
VT1 T1 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {40n+ramp_begin} 0 {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd}
+ {50n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {100n+late_begin} 0 {100n+late_end} {vddd} {110n+late_begin} {vddd}
+ {110n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {160n+early_begin} 0 {160n+early_end} {vddd} {170n+early_begin} {vddd}
+ {170n+early_end} 0)
VC1 C1 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {40n+ramp_begin} {vddd} {40n+ramp_end} 0 {50n+ramp_begin} 0
+ {50n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {100n+early_begin} {vddd} {100n+early_end} 0 {110n+early_begin} 0
+ {110n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {160n+late_begin} {vddd} {160n+late_end} 0 {170n+late_begin} 0
+ {170n+late_end} {vddd})
VT2 T2 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {40n+ramp_begin} 0 {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd}
+ {50n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {100n+late_begin} 0 {100n+late_end} {vddd} {110n+late_begin} {vddd}
+ {110n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {160n+early_begin} 0 {160n+early_end} {vddd} {170n+early_begin} {vddd}
+ {170n+early_end} 0)
VC2 C2 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {40n+ramp_begin} {vddd} {40n+ramp_end} 0 {50n+ramp_begin} 0
+ {50n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {100n+early_begin} {vddd} {100n+early_end} 0 {110n+early_begin} 0
+ {110n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {160n+late_begin} {vddd} {160n+late_end} 0 {170n+late_begin} 0
+ {170n+late_end} {vddd})
VT3 T3 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {30n+ramp_begin} 0 {30n+ramp_end} {vddd} {40n+ramp_begin} {vddd}
+ {40n+ramp_end} 0 {50n+ramp_begin} 0 {50n+ramp_end} {vddd} {60n+ramp_begin} {vddd}
+ {60n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {90n+late_begin} 0 {90n+late_end} {vddd} {100n+late_begin} {vddd}
+ {100n+late_end} 0 {110n+late_begin} 0 {110n+late_end} {vddd} {120n+late_begin} {vddd}
+ {120n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {150n+early_begin} 0 {150n+early_end} {vddd} {160n+early_begin} {vddd}
+ {160n+early_end} 0 {170n+early_begin} 0 {170n+early_end} {vddd} {180n+early_begin} {vddd}
+ {180n+early_end} 0)
VC3 C3 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {30n+ramp_begin} {vddd} {30n+ramp_end} 0 {40n+ramp_begin} 0
+ {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd} {50n+ramp_end} 0 {60n+ramp_begin} 0
+ {60n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {90n+early_begin} {vddd} {90n+early_end} 0 {100n+early_begin} 0
+ {100n+early_end} {vddd} {110n+early_begin} {vddd} {110n+early_end} 0 {120n+early_begin} 0
+ {120n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {150n+late_begin} {vddd} {150n+late_end} 0 {160n+late_begin} 0
+ {160n+late_end} {vddd} {170n+late_begin} {vddd} {170n+late_end} 0 {180n+late_begin} 0
+ {180n+late_end} {vddd})
VT4 T4 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {40n+ramp_begin} 0 {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd}
+ {50n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {100n+late_begin} 0 {100n+late_end} {vddd} {110n+late_begin} {vddd}
+ {110n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {160n+early_begin} 0 {160n+early_end} {vddd} {170n+early_begin} {vddd}
+ {170n+early_end} 0)
VC4 C4 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {40n+ramp_begin} {vddd} {40n+ramp_end} 0 {50n+ramp_begin} 0
+ {50n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {100n+early_begin} {vddd} {100n+early_end} 0 {110n+early_begin} 0
+ {110n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {160n+late_begin} {vddd} {160n+late_end} 0 {170n+late_begin} 0
+ {170n+late_end} {vddd})
VT5 T5 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {30n+ramp_begin} 0 {30n+ramp_end} {vddd} {40n+ramp_begin} {vddd}
+ {40n+ramp_end} 0 {50n+ramp_begin} 0 {50n+ramp_end} {vddd} {60n+ramp_begin} {vddd}
+ {60n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {90n+late_begin} 0 {90n+late_end} {vddd} {100n+late_begin} {vddd}
+ {100n+late_end} 0 {110n+late_begin} 0 {110n+late_end} {vddd} {120n+late_begin} {vddd}
+ {120n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {150n+early_begin} 0 {150n+early_end} {vddd} {160n+early_begin} {vddd}
+ {160n+early_end} 0 {170n+early_begin} 0 {170n+early_end} {vddd} {180n+early_begin} {vddd}
+ {180n+early_end} 0)
VC5 C5 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {30n+ramp_begin} {vddd} {30n+ramp_end} 0 {40n+ramp_begin} 0
+ {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd} {50n+ramp_end} 0 {60n+ramp_begin} 0
+ {60n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {90n+early_begin} {vddd} {90n+early_end} 0 {100n+early_begin} 0
+ {100n+early_end} {vddd} {110n+early_begin} {vddd} {110n+early_end} 0 {120n+early_begin} 0
+ {120n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {150n+late_begin} {vddd} {150n+late_end} 0 {160n+late_begin} 0
+ {160n+late_end} {vddd} {170n+late_begin} {vddd} {170n+late_end} 0 {180n+late_begin} 0
+ {180n+late_end} {vddd})
VT6 T6 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {30n+ramp_begin} 0 {30n+ramp_end} {vddd} {40n+ramp_begin} {vddd}
+ {40n+ramp_end} 0 {50n+ramp_begin} 0 {50n+ramp_end} {vddd} {60n+ramp_begin} {vddd}
+ {60n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {90n+late_begin} 0 {90n+late_end} {vddd} {100n+late_begin} {vddd}
+ {100n+late_end} 0 {110n+late_begin} 0 {110n+late_end} {vddd} {120n+late_begin} {vddd}
+ {120n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {150n+early_begin} 0 {150n+early_end} {vddd} {160n+early_begin} {vddd}
+ {160n+early_end} 0 {170n+early_begin} 0 {170n+early_end} {vddd} {180n+early_begin} {vddd}
+ {180n+early_end} 0)
VC6 C6 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {30n+ramp_begin} {vddd} {30n+ramp_end} 0 {40n+ramp_begin} 0
+ {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd} {50n+ramp_end} 0 {60n+ramp_begin} 0
+ {60n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {90n+early_begin} {vddd} {90n+early_end} 0 {100n+early_begin} 0
+ {100n+early_end} {vddd} {110n+early_begin} {vddd} {110n+early_end} 0 {120n+early_begin} 0
+ {120n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {150n+late_begin} {vddd} {150n+late_end} 0 {160n+late_begin} 0
+ {160n+late_end} {vddd} {170n+late_begin} {vddd} {170n+late_end} 0 {180n+late_begin} 0
+ {180n+late_end} {vddd})
VT7 T7 0 PWL(0 0 {10n+ramp_begin} 0 {10n+ramp_end} {vddd} {20n+ramp_begin} {vddd}
+ {20n+ramp_end} 0 {40n+ramp_begin} 0 {40n+ramp_end} {vddd} {50n+ramp_begin} {vddd}
+ {50n+ramp_end} 0 {70n+late_begin} 0 {70n+late_end} {vddd} {80n+late_begin} {vddd}
+ {80n+late_end} 0 {100n+late_begin} 0 {100n+late_end} {vddd} {110n+late_begin} {vddd}
+ {110n+late_end} 0 {130n+early_begin} 0 {130n+early_end} {vddd} {140n+early_begin} {vddd}
+ {140n+early_end} 0 {160n+early_begin} 0 {160n+early_end} {vddd} {170n+early_begin} {vddd}
+ {170n+early_end} 0)
VC7 C7 0 PWL(0 {vddd} {10n+ramp_begin} {vddd} {10n+ramp_end} 0 {20n+ramp_begin} 0
+ {20n+ramp_end} {vddd} {40n+ramp_begin} {vddd} {40n+ramp_end} 0 {50n+ramp_begin} 0
+ {50n+ramp_end} {vddd} {70n+early_begin} {vddd} {70n+early_end} 0 {80n+early_begin} 0
+ {80n+early_end} {vddd} {100n+early_begin} {vddd} {100n+early_end} 0 {110n+early_begin} 0
+ {110n+early_end} {vddd} {130n+late_begin} {vddd} {130n+late_end} 0 {140n+late_begin} 0
+ {140n+late_end} {vddd} {160n+late_begin} {vddd} {160n+late_end} 0 {170n+late_begin} 0
+ {170n+late_end} {vddd})

* Estimate the rail wires
CT0 T0 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC0 C0 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CT1 T1 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC1 C1 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CT2 T2 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC2 C2 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CT3 T3 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC3 C3 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CT4 T4 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC4 C4 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CT5 T5 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC5 C5 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CT6 T6 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC6 C6 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CT7 T7 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core
CC7 C7 0 {rail_wire} ; 50 um at 0.1 fF/um, as in the core

* Bias mirror, one slice and its switches
XBIAS IREF RANGE VBN VBC VDDA 0 edemix_bias
XSLICE VBN VBC IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 0 edemix_slice
XDECN VBN 0 cap_cmim w=36u l=36u ; decoupling as in the core
XDECC VBC 0 cap_cmim w=36u l=36u ; decoupling as in the core
CIV0 IV0 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIV1 IV1 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIV2 IV2 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIV3 IV3 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW0 IW0 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW1 IW1 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW2 IW2 0 6f ; 60 um of Metal2 to the switch block, as in the core
CIW3 IW3 0 6f ; 60 um of Metal2 to the switch block, as in the core
XSWITCH T0 T1 T2 T3 T4 T5 T6 T7 C0 C1 C2 C3 C4 C5 C6 C7 IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 OUTP OUTN VDDASW VDDDSW 0 edemix_switch

* Loads and next stage
XLOAD OUTP OUTN VDDA 0 edemix_load
COUTP OUTP 0 40f ; output wire, 350 um at 0.11 fF/um
COUTN OUTN 0 40f ; output wire, 350 um at 0.11 fF/um
CNEXTP OUTP 0 1p
CNEXTN OUTN 0 1p

* Keep the rails, gates, largest tails and cascodes and block supplies
.save v(SUPD) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(T6) v(T7)
.save v(C0) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) i(VT3)
.save v(xswitch.gp0) v(xswitch.gp1) v(xswitch.gp2) v(xswitch.gp3) v(xswitch.gp4) v(xswitch.gp5) v(xswitch.gp6) v(xswitch.gp7)
.save v(xswitch.gn0) v(xswitch.gn1) v(xswitch.gn2) v(xswitch.gn3) v(xswitch.gn4) v(xswitch.gn5) v(xswitch.gn6) v(xswitch.gn7)
.save v(IV3) v(IW3) i(VSENSEA) i(VSENSED)
.save @n.xslice.xcv3.nsg13_lv_nmos[vds] @n.xslice.xcv3.nsg13_lv_nmos[vdss]
.save @n.xslice.xcw3.nsg13_lv_nmos[vds] @n.xslice.xcw3.nsg13_lv_nmos[vdss]

.control
set num_threads=1

echo drivers: transient of 185 ns
tran 1p 185n 0 5p

* Take the rail threshold from the logic supply
meas tran vddd_level avg v(SUPD) from=1n to=9n
let half = vddd_level / 2

* Read the rail ramp in use
let twenty = 0.2 * vddd_level
let eighty = 0.8 * vddd_level
meas tran rail_twenty when v(T3)=$&twenty rise=1
meas tran rail_eighty when v(T3)=$&eighty rise=1
let rail_ramp_ns = (rail_eighty - rail_twenty) / 0.6 * 1e9

* Read the charge of one rail input
* The first two events of T3 move it up and down with no skew. The rail's
* wire is taken off, which leaves what one switch block input loads the logic with.
meas tran rail_charge_rise integ i(VT3) from=9n to=13n
meas tran rail_charge_fall integ i(VT3) from=19n to=23n
let rail_input_ff = ((abs(rail_charge_rise) + abs(rail_charge_fall)) / (2 * vddd_level) - rail_wire) * 1e15

* Time every steer from its event
* An event's reference instant is the mean of the T and C crossings of half of
* VDDD, and its steer is where GP and GN of its pair first cross after it. The
* steer's width, for the model, is the time GP - GN takes from -0.2 V to
* 0.2 V, the range over which the pair moves its current. An event is where
* T changes level, so set B's idle slots are skipped.
echo drivers: timing the gate crossings
foreach bit 0 1 2 3 4 5 6 7
  let gate_difference$bit = v(xswitch.gp$bit) - v(xswitch.gn$bit)
end
let delay = vector(120)
let rising = vector(120)
let skew = vector(120)
let cross_level = vector(120)
let slopes = vector(40)
let rising_slopes = vector(40)
let count = 0
let slope_count = 0
foreach bit 0 1 2 3 4 5 6 7
  foreach slot 0 1 2 3 4 5
    let round_delay = vector(3)
    let round_skew = vector(3)
    let moved = 0
    foreach round 0 1 2
      let event = (10 + 60 * $round + 10 * $slot) * 1n
      let before = event - 1n
      let after = event + 1n
      meas tran restb{$bit}r{$round}s{$slot} find v(T$bit) at=$&before
      meas tran nextb{$bit}r{$round}s{$slot} find v(T$bit) at=$&after
      let change = nextb{$bit}r{$round}s{$slot} - restb{$bit}r{$round}s{$slot}
      if abs(change) gt half
        meas tran trueb{$bit}r{$round}s{$slot} when v(T$bit)=$&half cross=1 from=$&before
        meas tran compb{$bit}r{$round}s{$slot} when v(C$bit)=$&half cross=1 from=$&before
        let reference = (trueb{$bit}r{$round}s{$slot} + compb{$bit}r{$round}s{$slot}) / 2
        meas tran steerb{$bit}r{$round}s{$slot} when v(xswitch.gp$bit)=v(xswitch.gn$bit) cross=1 from=$&reference
        let steer = steerb{$bit}r{$round}s{$slot}
        meas tran levelb{$bit}r{$round}s{$slot} find v(xswitch.gp$bit) at=$&steer
        meas tran lowb{$bit}r{$round}s{$slot} when gate_difference$bit=-0.2 cross=1 from=$&before
        meas tran highb{$bit}r{$round}s{$slot} when gate_difference$bit=0.2 cross=1 from=$&before
        let delay[count] = steer - reference
        let rising[count] = change gt 0
        let skew[count] = trueb{$bit}r{$round}s{$slot} - compb{$bit}r{$round}s{$slot}
        let cross_level[count] = levelb{$bit}r{$round}s{$slot}
        let round_delay[$round] = delay[count]
        let round_skew[$round] = skew[count]
        let width = abs(highb{$bit}r{$round}s{$slot} - lowb{$bit}r{$round}s{$slot})
        let this_delay = delay[count]
        let this_rising = rising[count]
        let this_skew_ns = floor(skew[count] * 1e12 + 0.5) / 1000
        echo steer_timing $bit $&this_rising $&this_skew_ns $&this_delay $&width
        let count = count + 1
        let moved = 1 - 2 * (change lt 0)
      end
    end

    * Take the skew slopes of the event
    if moved ne 0
      let slopes[slope_count] = (round_delay[1] - round_delay[2]) / (round_skew[1] - round_skew[2])
      let rising_slopes[slope_count] = moved * slopes[slope_count]
      let slope_count = slope_count + 1
    end
  end
end

* Read each gate's levels
* All bits are high from 10 ns to 20 ns and low from 20 ns to 30 ns.
echo drivers: reading the gate levels
foreach bit 0 1 2 3 4 5 6 7
  meas tran gp{$bit}_high_v avg v(xswitch.gp$bit) from=18n to=19.9n
  meas tran gn{$bit}_low_v avg v(xswitch.gn$bit) from=18n to=19.9n
  meas tran gp{$bit}_low_v avg v(xswitch.gp$bit) from=28n to=29.9n
  meas tran gn{$bit}_high_v avg v(xswitch.gn$bit) from=28n to=29.9n
end

* Read the static supply currents
meas tran vdda_high avg i(VSENSEA) from=18n to=19.9n
meas tran vddd_high avg i(VSENSED) from=18n to=19.9n
meas tran vdda_low avg i(VSENSEA) from=28n to=29.9n
meas tran vddd_low avg i(VSENSED) from=28n to=29.9n

* Find the dip of the largest tails
* Each tail is compared with its own level in the nanosecond before each event.
echo drivers: reading the tail dips
let dips = vector(36)
let count = 0
foreach event 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180
  let before = ($event - 1) * 1n
  let at = $event * 1n
  let after = ($event + 3) * 1n
  foreach tail IV3 IW3
    meas tran {$tail}rest{$event} avg v($tail) from=$&before to=$&at
    meas tran {$tail}least{$event} min v($tail) from=$&at to=$&after
    let dips[count] = {$tail}rest{$event} - {$tail}least{$event}
    let count = count + 1
  end
end

* Find the least margin of the largest cascodes
* The margin of XCV3 (bit 3) and XCW3 (bit 7) is the drain-source voltage less
* the saturation voltage, vds less vdss, both operating-point values of the
* PSP device saved at every time point of the transient. It is read at rest
* as the mean over the nanosecond before each event and through the tail dip
* as the least value over the 3 ns after it, at every event of the three
* rounds, so the least covers 0, +0.2 and -0.2 ns of skew. A negative margin
* is the depth into triode. An event that moves the cascode's own bit is
* printed with the lateness of its rising rail, T for a rising bit and C for
* a falling one.
echo drivers: reading the cascode margins
let margin3 = @n.xslice.xcv3.nsg13_lv_nmos[vds] - @n.xslice.xcv3.nsg13_lv_nmos[vdss]
let margin7 = @n.xslice.xcw3.nsg13_lv_nmos[vds] - @n.xslice.xcw3.nsg13_lv_nmos[vdss]
let margins = vector(36)
let rest_margins = vector(36)
let unskewed_margins = vector(12)
let count = 0
let unskewed_count = 0
echo cascode_event table: event_ns bit rising_rail_late_ns rest_mv least_mv
foreach event 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180
  let before = ($event - 1) * 1n
  let at = $event * 1n
  let after = ($event + 3) * 1n
  let event_round = floor(($event - 10) / 60)
  let skew_sign = (event_round eq 1) - (event_round eq 2)
  foreach bit 3 7
    meas tran marginrestb{$bit}e{$event} avg margin$bit from=$&before to=$&at
    meas tran marginleastb{$bit}e{$event} min margin$bit from=$&at to=$&after
    let margins[count] = marginleastb{$bit}e{$event}
    let rest_margins[count] = marginrestb{$bit}e{$event}
    let count = count + 1

    * Keep the rounds without skew apart
    if event_round eq 0
      let unskewed_margins[unskewed_count] = marginleastb{$bit}e{$event}
      let unskewed_count = unskewed_count + 1
    end

    * Print the events of the cascode's own bit
    meas tran marginfromb{$bit}e{$event} find v(T$bit) at=$&before
    meas tran margintob{$bit}e{$event} find v(T$bit) at=$&after
    let change = margintob{$bit}e{$event} - marginfromb{$bit}e{$event}
    if abs(change) gt half
      let moved = 1 - 2 * (change lt 0)
      let late_ns = floor(moved * skew_sign * rail_skew * 1e12 + 0.5) / 1000
      let rest_mv = marginrestb{$bit}e{$event} * 1000
      let least_mv = marginleastb{$bit}e{$event} * 1000
      echo cascode_event $event $bit $&late_ns $&rest_mv $&least_mv
    end
  end
end

* Sort the steers by edge
let rise_sum = mean(delay * rising) * length(delay)
let fall_sum = mean(delay * (1 - rising)) * length(delay)
let rise_count = mean(rising) * length(rising)
let fall_count = length(delay) - rise_count

* Report
* Gate times and the spread are printed in ns, levels in V, the dip and the
* cascode margins in mV, currents in uA and the rail input in fF. Static
* currents are the worse of the two held states. A skew moves rising and
* falling bits in opposite directions, so the skew gain is the mean slope of
* the steer delay against the lateness of the rising rail (T for a rising bit,
* C for a falling one), the rising rail's weight in the crossing less 0.5.
let gate_spread_ns = (maximum(delay) - minimum(delay)) * 1e9
let gate_delay_ns = mean(delay) * 1e9
let rise_minus_fall_ns = (rise_sum / rise_count - fall_sum / fall_count) * 1e9
let rising_skew_gain = mean(rising_slopes)
let gate_cross_min_v = minimum(cross_level)
let tail_dip_mv = maximum(dips) * 1000
let cascode_margin_mv = minimum(margins) * 1000
let cascode_margin_no_skew_mv = minimum(unskewed_margins) * 1000
let cascode_rest_margin_mv = minimum(rest_margins) * 1000
let vdda_static = vector(2)
let vdda_static[0] = abs(vdda_high)
let vdda_static[1] = abs(vdda_low)
let vddd_static = vector(2)
let vddd_static[0] = abs(vddd_high)
let vddd_static[1] = abs(vddd_low)
let block_vdda_static_ua = maximum(vdda_static) * 1e6
let block_vddd_static_ua = maximum(vddd_static) * 1e6
echo gate_spread_ns = $&gate_spread_ns
echo gate_delay_ns = $&gate_delay_ns
echo rise_minus_fall_ns = $&rise_minus_fall_ns
echo rising_skew_gain = $&rising_skew_gain
echo gate_cross_min_v = $&gate_cross_min_v
echo tail_dip_mv = $&tail_dip_mv
echo cascode_margin_mv = $&cascode_margin_mv
echo cascode_margin_no_skew_mv = $&cascode_margin_no_skew_mv
echo cascode_rest_margin_mv = $&cascode_rest_margin_mv
echo block_vdda_static_ua = $&block_vdda_static_ua
echo block_vddd_static_ua = $&block_vddd_static_ua
echo rail_ramp_ns = $&rail_ramp_ns
echo rail_input_ff = $&rail_input_ff
foreach bit 0 1 2 3 4 5 6 7
  let value = gp{$bit}_low_v
  echo gp{$bit}_low_v = $&value
  let value = gp{$bit}_high_v
  echo gp{$bit}_high_v = $&value
  let value = gn{$bit}_low_v
  echo gn{$bit}_low_v = $&value
  let value = gn{$bit}_high_v
  echo gn{$bit}_high_v = $&value
end

* Print every steer delay
setplot new
let delay_ns = tran1.delay * 1e9
let rising = tran1.rising
let skew_ns = tran1.skew * 1e9
print delay_ns rising skew_ns
.endc

.end
