.subckt welsh_tgate_fb A B CK CKB VDD VSS

* SWITCH
* S_fb is kept small on purpose. Its resistance with the summing-node capacitance filters part of
* the op-amp output noise that the summing node freezes at p1e. Going smaller (5u, about 800 ohm)
* cost 20 dB of SFDR at the ss corners.
XMN B CK A VSS sg13_lv_nmos w=16u l=0.28u ng=2 as=3.52p ad=1.84p ps=21.52u pd=9.12u $ about 250 ohm at 0.6 V, pole far above the sample crossover
XMP B CKB A VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small, keeps the switch closed should the output common mode sit high

* DUMMIES
XDN B CKB B VSS sg13_lv_nmos w=8u l=0.28u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half of XMN
XDP B CK B VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of XMP

.ends welsh_tgate_fb
