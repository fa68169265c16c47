.subckt welsh_bias IBIAS VBN VBP VDD VSS

* INPUT BRANCH
* IBIAS is the cascode gate and the drop across XR1 sets the bottom device's
* drain, so the input current alone defines both levels and no zero-current
* state exists.
XR1 IBIAS VBN VSS rppd w=1u l=46u b=0 $ 12k, 0.24 V at 20 uA puts XM2 at 0.22 V of drain
XM1 VBN IBIAS NB1 VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cascode, short L for a small Vgs
XM2 NB1 VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ bias unit, 20 uA, copied by every NMOS source

* PMOS BRANCH
XM3 VBP IBIAS NB3 VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches XM1
XM4 NB3 VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches XM2
XM5 VBP VBP VDD VDD sg13_lv_pmos w=36u l=4u ng=72 as=6.99p ad=6.84p ps=64.96u pd=63.36u $ 72 trim units share 20 uA

CW1 VBN VSS 10f $ estimated wire load
CW2 VBP VSS 10f $ estimated wire load
.ends welsh_bias
