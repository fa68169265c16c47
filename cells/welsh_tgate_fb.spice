.subckt welsh_tgate_fb A B CK CKB VDD VSS

* SWITCH
XMN B CK A VSS sg13_lv_nmos w=60u l=0.28u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ 150 ohm at 0.6 V in ss_cold, long L for lower Vt
XMP B CKB A VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ small, only for S_flip near the top of the range

* DUMMIES
XDN B CKB B VSS sg13_lv_nmos w=30u l=0.28u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ half of XMN
XDP B CK B VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half of XMP

.ends welsh_tgate_fb
