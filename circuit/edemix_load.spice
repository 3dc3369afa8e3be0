* Output loads
.subckt edemix_load OUTP OUTN VDDA VSS

* Return each output to VDDA
* Each load is two halves in series, drawn interleaved with the other load's
* halves so that both share one centroid. XRP and XRN carry the whole output
* current, which the benches read from them as ibody.
XRP VDDA MIDP VSS rppd w=4u l=1.66u b=0 ; 0.41 squares plus two heads give 125 ohm, 4 um for the 1 mA
XRPOUT MIDP OUTP VSS rppd w=4u l=1.66u b=0 ; same as XRP, the two in series give 250 ohm
XRN VDDA MIDN VSS rppd w=4u l=1.66u b=0 ; same as XRP
XRNOUT MIDN OUTN VSS rppd w=4u l=1.66u b=0 ; same as XRP
.ends edemix_load
