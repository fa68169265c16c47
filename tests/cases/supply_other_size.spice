* welsh_core, extracted by Magic
.subckt welsh_core INP INN OUTP OUTN OAP OAN VCM P1E P1EB P1 P1B P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP VDD VSS
X0 OAP x1p VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.35u pre_layout=0
X1 OAN x1n VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.35u pre_layout=0
X2 xamp_snkp VBN VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 xamp_snkn VBN VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2.5u l=1u pre_layout=0
X4 VSS VSS cap_cmim l=12.855u w=12.86u
Rw4 OAP OAP__a 3.3
Cw0 OAP VSS 1.2e-13
Cw1 OAN VSS 1.3e-13
.ends welsh_core
