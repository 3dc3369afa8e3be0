* Output loads
.subckt edemix_load OUTP OUTN VDDA

* Return each output to VDDA
* The bulk goes to the global ground because the block has no VSS pin.
XRP VDDA OUTP 0 rppd w=2u l=1.66u b=0 ; 0.83 squares plus two heads give 250 ohm, 2 um for the 1 mA
XRN VDDA OUTN 0 rppd w=2u l=1.66u b=0 ; same as XRP
.ends edemix_load
