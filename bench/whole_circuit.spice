* Whole-circuit bench netlist
* Shared by the tran, range and startup decks, which set vdd, vddd, f1, f2,
* tck and ramp, drive RANGESRC, include the circuits and the logic rails.

* Supplies
* The reference is fed from VDDA, so the analog power includes it. A ramp of
* zero holds both supplies and the reference at their values from the start,
* and any other ramps all three up from zero over that time.
VDDA SUPA 0 PWL(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
RDDA SUPA VDDA 0.5
VDDD SUPD 0 PWL(0 {ramp > 0 ? 0 : vddd} {max(ramp, 1n)} {vddd})
RDDD SUPD VDDD 0.5

* Reference and range pin
* The deck drives RANGESRC.
IREF VDDA IREF PWL(0 {ramp > 0 ? 0 : 100u} {max(ramp, 1n)} 100u)
RREF VDDA IREF 10meg
RRANGE RANGESRC RANGE 1k

* Clocks
* No circuit here reads them. The spectrum tool times each clock path from
* their 50 % crossings, at tck + trise / 2 and every clock period after it,
* where the logic record places the same edges.
.param trise=0.2n
VCK1 CK1 0 PWL(0 0 {trise} {vddd} {0.5/(10*f1)} {vddd} {0.5/(10*f1)+trise} 0 {1/(10*f1)} 0) r=0 td={tck}
VCK2 CK2 0 PWL(0 0 {trise} {vddd} {0.5/(10*f2)} {vddd} {0.5/(10*f2)+trise} 0 {1/(10*f2)} 0) r=0 td={tck}
RCK1 CK1 0 1meg
RCK2 CK2 0 1meg

* Mixer core with its loads
* The deck includes the rails T0 to T39 and C0 to C39 from the logic record.
XCORE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 C32 C33 C34 C35 C36 C37 C38 C39
+ IREF RANGE OUTP OUTN VDDA VDDD 0 edemix_core

* Next stage
CNEXTP OUTP 0 1p
CNEXTN OUTN 0 1p
