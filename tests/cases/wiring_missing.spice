* welsh_core, extracted by Magic
.subckt welsh_core INP INN OUTP OUTN OAP OAN VCM P1E P1EB P1 P1B P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP VDD VSS
XM0 xamp_d1p sumn xamp_tail VSS sg13_lv_nmos ad=1.32e-12 as=1.32e-12 pd=7.64e-06 ps=7.64e-06 l=0.5u w=6u m=10
XM1 xamp_d1n sump xamp_tail VSS sg13_lv_nmos ad=1.32e-12 as=1.32e-12 pd=7.64e-06 ps=7.64e-06 l=0.5u w=6u m=10
X2 sump bp cap_cmim l=12.855u w=12.86u
X4 net_40_2_141_21 net_38_1_116_78 VSS rppd l=24u w=0.5u b=0
Cw0 sump VSS 4e-14
Cw1 sump sumn 1e-14
Cw2 sumn VSS 4e-14
Cw3 ap VSS 1e-13
Cw4 an VSS 1.1e-13
Cw5 bp VDD 1e-13
Cw7 OUTP VSS 1.5e-13
Cw8 OUTN VSS 1e-13
Cw9 OAP VSS 200f
Cw10 OAN VSS 2e-13
Cw11 x1p VDD 6e-14
Cw12 x1p 0 4e-14
Cw13 x1n VDD 1.2e-13
Cw14 INN INP 5e-14
Rfloat0 net_40_2_141_21 0 1e15
.ends welsh_core
