.subckt welsh_caps SUMP AP BP SUMN AN BN

* Every unit is 0.25 pF at cap_typ with its perimeter, so a capacitor of
* four units is 1.00 pF. Keep the units separate so layout can interleave them.

* C2P SAMPLING
XC2P1 SUMP AP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC2P2 SUMP AP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC2P3 SUMP AP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC2P4 SUMP AP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF

* C1P FLIP-AROUND
XC1P1 SUMP BP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC1P2 SUMP BP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC1P3 SUMP BP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC1P4 SUMP BP cap_cmim w=12.86u l=12.855u $ quarter of 1 pF

* C2N SAMPLING
XC2N1 SUMN AN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC2N2 SUMN AN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC2N3 SUMN AN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC2N4 SUMN AN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF

* C1N FLIP-AROUND
XC1N1 SUMN BN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC1N2 SUMN BN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC1N3 SUMN BN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF
XC1N4 SUMN BN cap_cmim w=12.86u l=12.855u $ quarter of 1 pF

.ends welsh_caps
