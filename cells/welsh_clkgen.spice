.subckt welsh_clkgen CLK P1E P1EB P1 P1B P2 P2B P2E VDD VSS

* INPUT
XNCK clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one light load on CLK
XPCK clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one light load on CLK

* LATCH GATES
* Each phase is released only after the other phase line itself has fallen,
* so the gap tracks the real edges at the switch gates over corners.
XNNOR1A a1 clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XNNOR1B a1 f2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPNOR1A nor1_mid clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XPNOR1B a1 f2 nor1_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XNNOR2A a2 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XNNOR2B a2 f1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPNOR2A nor2_mid CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XPNOR2B a2 f1 nor2_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled

* EARLY TAPS
XNE1A e1b a1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPE1A e1b a1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XNE1B e1 e1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPE1B e1 e1b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XNE2A e2b a2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPE2A e2b a2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XNE2B e2 e2b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPE2B e2 e2b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size

* EARLY-TO-LATE DELAY
* Weak long-channel stages set the 0.5 ns from P1E to P1 and from P2E to P2.
XNDL11 dl1_1 e1 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL11 dl1_1 e1 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay
XNDL12 dl1_2 dl1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL12 dl1_2 dl1_1 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay
XNDL13 dl1_3 dl1_2 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL13 dl1_3 dl1_2 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay
XNDL14 l1 dl1_3 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL14 l1 dl1_3 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay
XNDL21 dl2_1 e2 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL21 dl2_1 e2 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay
XNDL22 dl2_2 dl2_1 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL22 dl2_2 dl2_1 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay
XNDL23 dl2_3 dl2_2 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL23 dl2_3 dl2_2 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay
XNDL24 l2 dl2_3 VSS VSS sg13_lv_nmos w=0.5u l=0.37u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L sets the stage delay
XPDL24 l2 dl2_3 VDD VDD sg13_lv_pmos w=1u l=0.37u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L sets the stage delay

* FEEDBACK DELAY
XNDF11 df1_1 P1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L trims the P1 to P2 gap to 0.8 ns
XPDF11 df1_1 P1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L trims the P1 to P2 gap to 0.8 ns
XNDF12 f1 df1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L trims the P1 to P2 gap to 0.8 ns
XPDF12 f1 df1_1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L trims the P1 to P2 gap to 0.8 ns
XNDF21 df2_1 P2 VSS VSS sg13_lv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L trims the P2 to P1E gap to 0.8 ns
XPDF21 df2_1 P2 VDD VDD sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L trims the P2 to P1E gap to 0.8 ns
XNDF22 f2 df2_1 VSS VSS sg13_lv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L trims the P2 to P1E gap to 0.8 ns
XPDF22 f2 df2_1 VDD VDD sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L trims the P2 to P1E gap to 0.8 ns

* P1E AND P1EB
XND1ES d1e_sb e1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPD1ES d1e_sb e1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XND1ET d1e_sd VDD e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the inverter of the other path
XPD1ET d1e_sd VSS e1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the inverter of the other path
XND1EX1 d1ex_1 d1e_sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taper of three
XPD1EX1 d1ex_1 d1e_sb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of three
XND1EX2 d1ex_2 d1ex_1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
XPD1EX2 d1ex_2 d1ex_1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ taper of three
XND1EX3 P1E d1ex_2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.13 ns edge at tt on the two S_fb gates of P1E
XPD1EX3 P1E d1ex_2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 0.13 ns edge at tt on the two S_fb gates of P1E
XND1EY1 d1ey_1 d1e_sd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taper of three
XPD1EY1 d1ey_1 d1e_sd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of three
XND1EY2 d1ey_2 d1ey_1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
XPD1EY2 d1ey_2 d1ey_1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ taper of three
XND1EY3 P1EB d1ey_2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.13 ns edge at tt on the two S_fb gates of P1EB
XPD1EY3 P1EB d1ey_2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 0.13 ns edge at tt on the two S_fb gates of P1EB
XND1EK1 d1ex_1 d1ey_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the two paths in step
XPD1EK1 d1ex_1 d1ey_1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the two paths in step
XND1EK2 d1ey_1 d1ex_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak skew keeper
XPD1EK2 d1ey_1 d1ex_1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak skew keeper

* P1 AND P1B
* P1 is the OR of both taps, so it rises with P1E and falls 0.5 ns after it.
XNNO1A o1b e1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XNNO1B o1b l1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPNO1A no1_mid e1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XPNO1B o1b l1 no1_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XNNO1I o1 o1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPNO1I o1 o1b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XND1S d1_sb o1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPD1S d1_sb o1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XND1T d1_sd VDD o1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the inverter of the other path
XPD1T d1_sd VSS o1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the inverter of the other path
XND1X1 d1x_1 d1_sb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of three
XPD1X1 d1x_1 d1_sb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of three
XND1X2 d1x_2 d1x_1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ taper of three
XPD1X2 d1x_2 d1x_1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ taper of three
XND1X3 P1 d1x_2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 0.13 ns edge at tt on S_in and S_c1 gates of P1
XPD1X3 P1 d1x_2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 0.13 ns edge at tt on S_in and S_c1 gates of P1
XND1Y1 d1y_1 d1_sd VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of three
XPD1Y1 d1y_1 d1_sd VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of three
XND1Y2 d1y_2 d1y_1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ taper of three
XPD1Y2 d1y_2 d1y_1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ taper of three
XND1Y3 P1B d1y_2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 0.13 ns edge at tt on S_in and S_c1 gates of P1B
XPD1Y3 P1B d1y_2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 0.13 ns edge at tt on S_in and S_c1 gates of P1B
XND1K1 d1x_1 d1y_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the two paths in step
XPD1K1 d1x_1 d1y_1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the two paths in step
XND1K2 d1y_1 d1x_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak skew keeper
XPD1K2 d1y_1 d1x_1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak skew keeper

* P2 AND P2B
XNNO2A o2b e2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XNNO2B o2b l2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPNO2A no2_mid e2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XPNO2B o2b l2 no2_mid VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, doubled
XNNO2I o2 o2b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPNO2I o2 o2b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XND2S d2_sb o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XPD2S d2_sb o2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XND2T d2_sd VDD o2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the inverter of the other path
XPD2T d2_sd VSS o2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the inverter of the other path
XND2X1 d2x_1 d2_sb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taper of three
XPD2X1 d2x_1 d2_sb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of three
XND2X2 d2x_2 d2x_1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of three
XPD2X2 d2x_2 d2x_1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ taper of three
XND2X3 P2 d2x_2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 0.13 ns edge at tt on S_c2, S_flip and trim of P2
XPD2X3 P2 d2x_2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ 0.13 ns edge at tt on S_c2, S_flip and trim of P2
XND2Y1 d2y_1 d2_sd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taper of three
XPD2Y1 d2y_1 d2_sd VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of three
XND2Y2 d2y_2 d2y_1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of three
XPD2Y2 d2y_2 d2y_1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ taper of three
XND2Y3 P2B d2y_2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 0.13 ns edge at tt on S_c2, S_flip and trim of P2B
XPD2Y3 P2B d2y_2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ 0.13 ns edge at tt on S_c2, S_flip and trim of P2B
XND2K1 d2x_1 d2y_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the two paths in step
XPD2K1 d2x_1 d2y_1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the two paths in step
XND2K2 d2y_1 d2x_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak skew keeper
XPD2K2 d2y_1 d2x_1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak skew keeper

* P2E
* Gate the early tap with the P2 line so the next stage never samples before
* S_flip has closed. P2E falls with the early tap, 0.5 ns ahead of P2.
XNNEA p2e_n e2 ne_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XNNEB ne_mid P2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, doubled
XPNEA p2e_n e2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XPNEB p2e_n P2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic size
XNDE1 de_1 p2e_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of three
XPDE1 de_1 p2e_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of three
XNDE2 de_2 de_1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ taper of three
XPDE2 de_2 de_1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ taper of three
XNDE3 P2E de_2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ one S_in gate and an inverter of the next stage
XPDE3 P2E de_2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ one S_in gate and an inverter of the next stage

* ESTIMATED WIRE LOAD
CWP1E P1E VSS 20f $ estimated wire load
CWP1EB P1EB VSS 20f $ estimated wire load
CWP1 P1 VSS 20f $ estimated wire load
CWP1B P1B VSS 20f $ estimated wire load
CWP2 P2 VSS 20f $ estimated wire load
CWP2B P2B VSS 20f $ estimated wire load
CWP2E P2E VSS 20f $ estimated wire load

.ends welsh_clkgen
