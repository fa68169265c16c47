.subckt welsh_tgate_ref A B CK CKB VDD VSS

* SWITCH
XMN B CK A VSS sg13_lv_nmos w=40u l=0.28u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ about 100 ohm at VCM, fast enough for 1 pF
XMP B CKB A VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ minor at VCM, kept for start-up

* DUMMIES
XDN B CKB B VSS sg13_lv_nmos w=20u l=0.28u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ half of XMN
XDP B CK B VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half of XMP

.ends welsh_tgate_ref
