.subckt welsh_tgate_in A B CK CKB VDD VSS

* SWITCH
* The tracking delay through 200 ohm, the switch and C2 is kept nearly flat over 0.3 to 0.9 V at
* tt and ss_cold, so that the distortion falls with amplitude. At ss_cold the NMOS is off above
* about 0.75 V, so L = 0.4 um (lower Vt than at 0.3 um) carries it further up the swing.
XMN B CK A VSS sg13_lv_nmos w=280u l=0.4u ng=28 as=56.2p ad=53.2p ps=311.2u pd=290.6u $ lower half of the swing; its channel charge offsets its own resistance rise near cut-off
XMP B CKB A VDD sg13_lv_pmos w=60u l=0.3u ng=8 as=13.65p ad=11.4p ps=78.64u pd=63.04u $ upper half at ss_cold; long L for its lower Vt and more charge per siemens

* DUMMIES
XDN B CKB B VSS sg13_lv_nmos w=140u l=0.4u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u $ half of XMN
XDP B CK B VDD sg13_lv_pmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ half of XMP

.ends welsh_tgate_in
