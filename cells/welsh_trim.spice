.subckt welsh_trim X1P X1N P2 P2B TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VBN VDD VSS

* CODE INVERSION
XI0 TB0 TRIM0 VDD VSS sg13g2_inv_1
XI1 TB1 TRIM1 VDD VSS sg13g2_inv_1
XI2 TB2 TRIM2 VDD VSS sg13g2_inv_1
XI3 TB3 TRIM3 VDD VSS sg13g2_inv_1
XI4 TB4 TRIM4 VDD VSS sg13g2_inv_1

* STEERING GATES
* Bits 0 to 3 go to X1P only in hold with the bit set. Bit 4 is inverted and
* goes to X1P except in hold with the bit set, which gives offset binary in
* hold and the code-0 pattern in sample. Each X1P gate comes from P2 and each
* X1N gate from P2B, so both switches of a cell move on the same gate delay.
XG0P GP0 P2 TRIM0 VDD VSS sg13g2_nand2_1
XG0N GN0 P2B TB0 VDD VSS sg13g2_nor2_1
XG1P GP1 P2 TRIM1 VDD VSS sg13g2_nand2_1
XG1N GN1 P2B TB1 VDD VSS sg13g2_nor2_1
XG2P GP2 P2 TRIM2 VDD VSS sg13g2_nand2_1
XG2N GN2 P2B TB2 VDD VSS sg13g2_nor2_1
XG3P GP3 P2 TRIM3 VDD VSS sg13g2_nand2_1
XG3N GN3 P2B TB3 VDD VSS sg13g2_nor2_1
XG4P GP4 P2B TB4 VDD VSS sg13g2_nor2_1
XG4N GN4 P2 TRIM4 VDD VSS sg13g2_nand2_1

* UNIT SOURCES
XMU0 CS0 VBP VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.28 uA unit, long L for matching
XMU1 CS1 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 2 units
XMU2 CS2 VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u $ 4 units
XMU3 CS3 VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ 8 units
XMU4 CS4 VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 units
XMUF CSF VBP VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fixed unit

* SWITCHES
XMS0P X1P GP0 CS0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1P
XMS0N X1N GN0 CS0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1N
XMS1P X1P GP1 CS1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1P
XMS1N X1N GN1 CS1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1N
XMS2P X1P GP2 CS2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1P
XMS2N X1N GN2 CS2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1N
XMS3P X1P GP3 CS3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1P
XMS3N X1N GN3 CS3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1N
XMS4P X1P GP4 CS4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1P
XMS4N X1N GN4 CS4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switch, little charge on X1N
XMSF X1N VSS CSF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ always on, copies the steered drop
.ends welsh_trim
