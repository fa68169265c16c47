.include welsh_opamp.spice
.include welsh_cmfb.spice
.include welsh_trim.spice
.include welsh_tgate_in.spice
.include welsh_tgate_fb.spice
.include welsh_tgate_ref.spice
.include welsh_caps.spice

.subckt welsh_core INP INN OUTP OUTN OAP OAN VCM P1E P1EB P1 P1B P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP VDD VSS

* AMPLIFIER
* SUMN drives the non-inverting input, so OUTP closes the loop through SUMP.
* The op-amp drives OAP and OAN, which the macro joins to OUTP and OUTN. Keeping them apart
* lets a loop probe sit between the amplifier and everything it drives.
xamp SUMN SUMP OAP OAN X1P X1N CMG VBN VBP VDD VSS welsh_opamp
xcmfb OUTP OUTN VCM CMG VBN VBP VDD VSS welsh_cmfb
xtrim X1P X1N P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBN VDD VSS welsh_trim

* SAMPLE SWITCHES
xinp INP AP P1 P1B VDD VSS welsh_tgate_in
xinn INN AN P1 P1B VDD VSS welsh_tgate_in
xc1p VCM BP P1 P1B VDD VSS welsh_tgate_ref
xc1n VCM BN P1 P1B VDD VSS welsh_tgate_ref
* S_fb opens on p1e, ahead of the plate switches, so the summing node is frozen at a signal-independent voltage
xfbp OUTP SUMP P1E P1EB VDD VSS welsh_tgate_fb
xfbn OUTN SUMN P1E P1EB VDD VSS welsh_tgate_fb

* HOLD SWITCHES
xc2p VCM AP P2 P2B VDD VSS welsh_tgate_ref
xc2n VCM AN P2 P2B VDD VSS welsh_tgate_ref
xflp OUTP BP P2 P2B VDD VSS welsh_tgate_ref
xfln OUTN BN P2 P2B VDD VSS welsh_tgate_ref

* CAPACITORS
xcap SUMP AP BP SUMN AN BN welsh_caps
.ends welsh_core
