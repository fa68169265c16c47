.subckt welsh_tgate_in A B CK CKB VDD VSS

* SWITCH
XMN B CK A VSS sg13_lv_nmos w=140u l=0.3u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u $ carries the signal; long L for lower Vt, width set by tracking HD3
XMP B CKB A VDD sg13_lv_pmos w=50u l=0.13u ng=6 as=12p ad=9.5p ps=69.55u pd=52.28u $ kept small, its channel charge sets HD3 through the 200 ohm source

* DUMMIES
XDN B CKB B VSS sg13_lv_nmos w=70u l=0.3u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u $ half of XMN
XDP B CK B VDD sg13_lv_pmos w=25u l=0.13u ng=3 as=6p ad=6p ps=34.77u pd=34.77u $ half of XMP

.ends welsh_tgate_in
