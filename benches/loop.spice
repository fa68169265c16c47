* welsh_core with the op-amp outputs brought out to a loop probe, OA* on the amplifier side and
* OUT* on the feedback side. The rest repeats welsh_core device for device and must follow it.
* ROP and RON hold the DC point of the floating summing nodes in hold through 1 Gohm, at a
* differential output of HELD volts.
.include $ROOT/cells/welsh_opamp.spice
.include $ROOT/cells/welsh_cmfb.spice
.include $ROOT/cells/welsh_trim.spice
.include $ROOT/cells/welsh_tgate_in.spice
.include $ROOT/cells/welsh_tgate_fb.spice
.include $ROOT/cells/welsh_tgate_ref.spice
.include $ROOT/cells/welsh_caps.spice

.subckt welsh_loop OAP OAN OUTP OUTN INP INN VCM P1E P1EB P1 P1B P2 P2B IBIAS VDD VSS held=0
xbias IBIAS VBN VBP VDD VSS welsh_bias
xamp SUMN SUMP OAP OAN X1P X1N CMG VBN VBP VDD VSS welsh_opamp
xcmfb OUTP OUTN VCM CMG VBN VBP VDD VSS welsh_cmfb
xtrim X1P X1N P2 P2B VSS VSS VSS VSS VSS VBP VBN VDD VSS welsh_trim

xinp INP AP P1 P1B VDD VSS welsh_tgate_in
xinn INN AN P1 P1B VDD VSS welsh_tgate_in
xc1p VCM BP P1 P1B VDD VSS welsh_tgate_ref
xc1n VCM BN P1 P1B VDD VSS welsh_tgate_ref
xfbp OUTP SUMP P1E P1EB VDD VSS welsh_tgate_fb
xfbn OUTN SUMN P1E P1EB VDD VSS welsh_tgate_fb
xc2p VCM AP P2 P2B VDD VSS welsh_tgate_ref
xc2n VCM AN P2 P2B VDD VSS welsh_tgate_ref
xflp OUTP BP P2 P2B VDD VSS welsh_tgate_ref
xfln OUTN BN P2 P2B VDD VSS welsh_tgate_ref
xcap SUMP AP BP SUMN AN BN welsh_caps

cwsp SUMP VSS 15f
cwsn SUMN VSS 15f
cwap AP VSS 10f
cwan AN VSS 10f
cwbp BP VSS 10f
cwbn BN VSS 10f
cwop OUTP VSS 30f
cwon OUTN VSS 30f

* DC POINT
vhp OUTP HP dc {held/2}
vhn OUTN HN dc {-held/2}
rop HP SUMP 1e9
ron HN SUMN 1e9
.ends welsh_loop
