.subckt welsh_opamp INP INN OUTP OUTN X1P X1N CMG VBN VBP VDD VSS

* INPUT PAIR AND TAIL
XM1 D1P INP TAIL VSS sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ gm 2.9 mS at 210 uA, L=0.5u for the low threshold, Cin 0.2 pF
XM2 D1N INN TAIL VSS sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ matches XM1
XM3 X1P VCASN D1P VSS sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ pair density, lifts the pair's low output resistance
XM4 X1N VCASN D1N VSS sg13_lv_nmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ matches XM3
XM0 TAIL VBN VSS VSS sg13_lv_nmos w=110u l=1u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u $ 22 bias units, 430 uA

* FIRST-STAGE LOADS
XM5 X1P CMG VDD VDD sg13_lv_pmos w=48u l=0.75u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ gm/Id 6.5 keeps gm at half the pair's for noise
XM6 X1N CMG VDD VDD sg13_lv_pmos w=48u l=0.75u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u $ matches XM5

* SECOND STAGE
XM7 OUTP X1P VDD VDD sg13_lv_pmos w=220u l=0.35u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u $ gm 5.4 mS at 430 uA, L=0.35u trades gain against X1 load
XM8 OUTN X1N VDD VDD sg13_lv_pmos w=220u l=0.35u ng=22 as=44.8p ad=41.8p ps=249u pd=228.4u $ matches XM7
XM9 SNKP VBN VSS VSS sg13_lv_nmos w=110u l=1u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u $ 22 bias units, 430 uA
XM10 SNKN VBN VSS VSS sg13_lv_nmos w=110u l=1u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u $ matches XM9
XM11 OUTP VCASS SNKP VSS sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ cascode for gain, output still reaches 0.35 V
XM12 OUTN VCASS SNKN VSS sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ matches XM11

* MILLER COMPENSATION
XR1 X1P ZP VSS rppd w=2u l=1.2u b=0 $ about 1/gm of XM7, pushes the zero out of the right half plane
XR2 X1N ZN VSS rppd w=2u l=1.2u b=0 $ matches XR1
XC1 ZP OUTP cap_cmim w=51.6u l=51.6u $ 4.0 pF sets GBW with the pair's gm and the noise budget
XC2 ZN OUTN cap_cmim w=51.6u l=51.6u $ matches XC1

* CASCODE BIASES
* The input cascode gate rides on the tail node, so the pair keeps its drain
* headroom when the input common mode or the threshold moves.
XM13 VCASN VBP VDD VDD sg13_lv_pmos w=18u l=4u ng=36 as=3.57p ad=3.42p ps=33.28u pd=31.68u $ 36 trim units, 10 uA
XR3 VCASN NCAS VSS rppd w=0.5u l=48u b=0 $ 0.25 V, leaves the pair 0.2 V of drain
XM14 NCAS NCAS TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pair density, copies the pair's Vgs
XM15 VCASS VBP VDD VDD sg13_lv_pmos w=18u l=4u ng=36 as=3.57p ad=3.42p ps=33.28u pd=31.68u $ 36 trim units, 10 uA
XR4 VCASS NSNK VSS rppd w=0.5u l=38u b=0 $ 0.2 V, leaves the sinks 0.18 V of drain
XM16 NSNK NSNK VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half a bias unit, 10 uA

* START-UP
* DET rises only while both outputs sit below the detector threshold, which
* tracks the NMOS threshold like the input pair does. Two inverters square up
* the decision, and START then pulls both first-stage outputs down hard enough
* to beat the loads at any CMG, which turns the second stage on. A DC operating
* point can land on an unstable balance of this loop with START half on, so
* check the state from a transient.
XM17 DET OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short L for a high threshold, beats XM19 above about 0.42 V
XM18 DET OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XM17
XM19 DET VBP VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one trim unit, 0.28 uA
XM22 DETB DET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter, no static current in operation
XM23 DETB DET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM24 START DETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM25 START DETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XM20 X1P START VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks well above the largest load current
XM21 X1N START VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XM20

* WIRING
CW1 INP VSS 10f $ estimated wire load
CW2 INN VSS 10f $ estimated wire load
CW3 X1P VSS 20f $ estimated wire load
CW4 X1N VSS 20f $ estimated wire load
CW5 OUTP VSS 30f $ estimated wire load
CW6 OUTN VSS 30f $ estimated wire load
.ends welsh_opamp
