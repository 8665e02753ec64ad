v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=CLK}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=WIN}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=MODE1}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=MODE0}
C {opin.sym} -600 -260 0 0 {name=p8 lab=PHI1E}
C {opin.sym} -600 -240 0 0 {name=p9 lab=PHI1E_B}
C {opin.sym} -600 -220 0 0 {name=p10 lab=PHI2}
C {opin.sym} -600 -200 0 0 {name=p11 lab=PHI2_B}
C {opin.sym} -600 -180 0 0 {name=p12 lab=SEL_IN}
C {opin.sym} -600 -160 0 0 {name=p13 lab=SEL_IN_B}
C {opin.sym} -600 -140 0 0 {name=p14 lab=SEL_RP}
C {opin.sym} -600 -120 0 0 {name=p15 lab=SEL_RP_B}
C {opin.sym} -600 -100 0 0 {name=p16 lab=SEL_RN}
C {opin.sym} -600 -80 0 0 {name=p17 lab=SEL_RN_B}
C {opin.sym} -600 -60 0 0 {name=p18 lab=SEL_CM}
C {opin.sym} -600 -40 0 0 {name=p19 lab=SEL_CM_B}
T {Level shifters} -100 -460 0 0 0.3 0.3 {}
C {xschem/level_shifter.sym} 0 -300 0 0 {name=xshift_clk}
C {lab_pin.sym} 20 -360 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} 0 -240 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -60 -300 0 0 {name=l4 lab=CLK}
C {lab_pin.sym} 60 -310 0 0 {name=l5 lab=clk_hv}
C {lab_pin.sym} 60 -290 0 0 {name=l6 lab=clk_hv_b}
C {xschem/level_shifter.sym} 300 -300 0 0 {name=xshift_win}
C {lab_pin.sym} 320 -360 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 280 -360 0 0 {name=l8 lab=VDDL}
C {lab_pin.sym} 300 -240 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 240 -300 0 0 {name=l10 lab=WIN}
C {lab_pin.sym} 360 -310 0 0 {name=l11 lab=win_hv}
C {lab_pin.sym} 360 -290 0 0 {name=l12 lab=win_hv_b}
C {xschem/level_shifter.sym} 600 -300 0 0 {name=xshift_mode1}
C {lab_pin.sym} 620 -360 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -360 0 0 {name=l14 lab=VDDL}
C {lab_pin.sym} 600 -240 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 540 -300 0 0 {name=l16 lab=MODE1}
C {lab_pin.sym} 660 -310 0 0 {name=l17 lab=mode1_hv}
C {lab_pin.sym} 660 -290 0 0 {name=l18 lab=mode1_hv_b}
C {xschem/level_shifter.sym} 900 -300 0 0 {name=xshift_mode0}
C {lab_pin.sym} 920 -360 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 880 -360 0 0 {name=l20 lab=VDDL}
C {lab_pin.sym} 900 -240 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 840 -300 0 0 {name=l22 lab=MODE0}
C {lab_pin.sym} 960 -310 0 0 {name=l23 lab=mode0_hv}
C {lab_pin.sym} 960 -290 0 0 {name=l24 lab=mode0_hv_b}
T {WIN delay} -100 -60 0 0 0.3 0.3 {}
T {WIN and MODE come from flip-flops on the same CLK edge, as little as 0.1 ns after it.
WIN is held back here by a poly RC between two plain inverters, so that CLK always closes the
track gate first. Long-channel inverters were kicked past the rails by their own gate-drain
capacitance, so the delay sits in the RC.} -100 -20 0 0 0.2 0.2 {}
C {xschem/hv_inverter.sym} 0 100 0 0 {name=xwin_delay1 nwidth=1u pwidth=2u nlength=0.6u plength=0.5u}
T {drives the RC} -30 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 100 0 0 {name=l25 lab=win_hv}
C {lab_pin.sym} 40 100 0 0 {name=l26 lab=win_delay1}
C {lab_pin.sym} 0 60 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 0 140 0 0 {name=l28 lab=VSS}
C {xschem/hv_inverter.sym} 200 100 0 0 {name=xwin_delay2 nwidth=1u pwidth=2u nlength=0.6u plength=0.5u}
T {restores the edge} 170 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 100 0 0 {name=l29 lab=win_rc}
C {lab_pin.sym} 240 100 0 0 {name=l30 lab=win_late}
C {lab_pin.sym} 200 60 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 200 140 0 0 {name=l32 lab=VSS}
C {xschem/hv_inverter.sym} 800 100 0 0 {name=xwin_invert nwidth=1u pwidth=2u nlength=0.6u plength=0.5u}
T {small, drives one NOR2 input} 770 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 100 0 0 {name=l41 lab=win_late}
C {lab_pin.sym} 840 100 0 0 {name=l42 lab=win_late_b}
C {lab_pin.sym} 800 60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 800 140 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=Rwin_delay w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 12 kohm with Cwin_delay, 0.5 ns at tt} 130 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -130 0 0 {name=l901 lab=win_delay1}
C {lab_pin.sym} 100 -70 0 0 {name=l902 lab=win_rc}
C {sg13g2_pr/cap_cmim.sym} 300 -40 0 0 {name=Cwin_delay model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -40 0 0 {name=Cwin_edge model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {30 fF, so the edge of win_hv does not kick win_delay1 past the rails through the inverter} 530 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -70 0 0 {name=l905 lab=win_delay1}
C {lab_pin.sym} 500 -10 0 0 {name=l906 lab=VSS}
C {lab_pin.sym} 300 -70 0 0 {name=l903 lab=win_rc}
C {lab_pin.sym} 300 -10 0 0 {name=l904 lab=VSS}
T {Track gates} -100 240 0 0 0.3 0.3 {}
T {trk falls on the rising CLK through the fast pull-down of the shifter, so it sets the sampling
instant. trk_early_b uses the other shifter output, fast on the falling CLK, to end phi2.} -100 280 0 0 0.2 0.2 {}
C {xschem/hv_nor2.sym} 0 400 0 0 {name=xtrack nwidth=2u pwidth=3u}
T {2u pull-down for the sampling edge. The series pmos only start the track, and 3u of them
kick trk less past VDD on the sampling edge than 6u did} -30 450 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 390 0 0 {name=l45 lab=clk_hv}
C {lab_pin.sym} -40 410 0 0 {name=l46 lab=win_late_b}
C {lab_pin.sym} 40 400 0 0 {name=l47 lab=trk}
C {lab_pin.sym} 0 360 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 0 440 0 0 {name=l49 lab=VSS}
C {xschem/hv_nand2.sym} 400 400 0 0 {name=xtrack_early nwidth=2u pwidth=2u}
T {drives one NAND2 input} 370 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 390 0 0 {name=l50 lab=clk_hv_b}
C {lab_pin.sym} 360 410 0 0 {name=l51 lab=win_late}
C {lab_pin.sym} 440 400 0 0 {name=l52 lab=trk_early_b}
C {lab_pin.sym} 400 360 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=VSS}
T {phi1e and phi1} -100 540 0 0 0.3 0.3 {}
C {xschem/hv_nand2.sym} 0 700 0 0 {name=xphi1e_gate nwidth=4u pwidth=4u}
T {4u pmos raise phi1e_n as trk falls at the sampling instant} -30 750 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 690 0 0 {name=l55 lab=trk}
C {lab_pin.sym} -40 710 0 0 {name=l56 lab=phi2_off}
C {lab_pin.sym} 40 700 0 0 {name=l57 lab=phi1e_n}
C {lab_pin.sym} 0 660 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 0 740 0 0 {name=l59 lab=VSS}
C {xschem/hv_inverter.sym} 300 640 0 0 {name=xphi1e_drive nwidth=5u pwidth=10u nlength=0.6u plength=0.5u}
T {5u for a PHI1E edge under 0.5 ns into 80 fF at ss_125} 270 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 640 0 0 {name=l60 lab=phi1e_n}
C {lab_pin.sym} 340 640 0 0 {name=l61 lab=PHI1E}
C {lab_pin.sym} 300 600 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 300 680 0 0 {name=l63 lab=VSS}
C {xschem/hv_inverter.sym} 300 800 0 0 {name=xphi1e_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives xphi1e_b_drive and the phi1 delay} 270 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 800 0 0 {name=l64 lab=phi1e_n}
C {lab_pin.sym} 340 800 0 0 {name=l65 lab=phi1e_buf}
C {lab_pin.sym} 300 760 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 300 840 0 0 {name=l67 lab=VSS}
C {xschem/hv_inverter.sym} 600 800 0 0 {name=xphi1e_b_drive nwidth=5u pwidth=10u nlength=0.6u plength=0.5u}
T {as xphi1e_drive} 570 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 800 0 0 {name=l68 lab=phi1e_buf}
C {lab_pin.sym} 640 800 0 0 {name=l69 lab=PHI1E_B}
C {lab_pin.sym} 600 760 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 600 840 0 0 {name=l71 lab=VSS}
C {xschem/hv_inverter.sym} 600 960 0 0 {name=xphi1_delay nwidth=1.5u pwidth=3u nlength=0.6u plength=0.5u}
T {two stages, so phi1 falls 0.45 ns after phi1e at ff_m40} 570 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 960 0 0 {name=l72 lab=phi1e_buf}
C {lab_pin.sym} 640 960 0 0 {name=l73 lab=phi1_n}
C {lab_pin.sym} 600 920 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 600 1000 0 0 {name=l75 lab=VSS}
C {xschem/hv_inverter.sym} 900 960 0 0 {name=xphi1_buffer nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {3u, drives the four select gates} 870 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 960 0 0 {name=l76 lab=phi1_n}
C {lab_pin.sym} 940 960 0 0 {name=l77 lab=phi1}
C {lab_pin.sym} 900 920 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 900 1000 0 0 {name=l79 lab=VSS}
T {Mode selects} 1200 -60 0 0 0.3 0.3 {}
C {xschem/hv_nand3.sym} 1300 100 0 0 {name=xsel_in nwidth=4u pwidth=3u}
T {4u, three in series} 1270 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 80 0 0 {name=l80 lab=phi1}
C {lab_pin.sym} 1260 100 0 0 {name=l81 lab=mode1_hv_b}
C {lab_pin.sym} 1260 120 0 0 {name=l82 lab=mode0_hv_b}
C {lab_pin.sym} 1340 100 0 0 {name=l83 lab=sel_in_n}
C {lab_pin.sym} 1300 60 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1300 140 0 0 {name=l85 lab=VSS}
C {xschem/hv_inverter.sym} 1600 40 0 0 {name=xsel_in_drive nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {2u for two bootswitch EN inputs (19 fF) and the wire} 1570 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 40 0 0 {name=l86 lab=sel_in_n}
C {lab_pin.sym} 1640 40 0 0 {name=l87 lab=SEL_IN}
C {lab_pin.sym} 1600 0 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1600 80 0 0 {name=l89 lab=VSS}
C {xschem/hv_inverter.sym} 1600 180 0 0 {name=xsel_in_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives the 4u driver} 1570 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 180 0 0 {name=l90 lab=sel_in_n}
C {lab_pin.sym} 1640 180 0 0 {name=l91 lab=sel_in_buf}
C {lab_pin.sym} 1600 140 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1600 220 0 0 {name=l93 lab=VSS}
C {xschem/hv_inverter.sym} 1900 180 0 0 {name=xsel_in_b_drive nwidth=4u pwidth=8u nlength=0.6u plength=0.5u}
T {4u for two bootswitch EN_B inputs (50 fF) and the wire} 1870 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 180 0 0 {name=l94 lab=sel_in_buf}
C {lab_pin.sym} 1940 180 0 0 {name=l95 lab=SEL_IN_B}
C {lab_pin.sym} 1900 140 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 1900 220 0 0 {name=l97 lab=VSS}
C {xschem/hv_nand3.sym} 1300 400 0 0 {name=xsel_rp nwidth=4u pwidth=3u}
T {as xsel_in} 1270 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 380 0 0 {name=l98 lab=phi1}
C {lab_pin.sym} 1260 400 0 0 {name=l99 lab=mode1_hv_b}
C {lab_pin.sym} 1260 420 0 0 {name=l100 lab=mode0_hv}
C {lab_pin.sym} 1340 400 0 0 {name=l101 lab=sel_rp_n}
C {lab_pin.sym} 1300 360 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1300 440 0 0 {name=l103 lab=VSS}
C {xschem/hv_inverter.sym} 1600 340 0 0 {name=xsel_rp_drive nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {3u for 40 fF of gates and the wire} 1570 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 340 0 0 {name=l104 lab=sel_rp_n}
C {lab_pin.sym} 1640 340 0 0 {name=l105 lab=SEL_RP}
C {lab_pin.sym} 1600 300 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1600 380 0 0 {name=l107 lab=VSS}
C {xschem/hv_inverter.sym} 1600 480 0 0 {name=xsel_rp_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives the 6u driver} 1570 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 480 0 0 {name=l108 lab=sel_rp_n}
C {lab_pin.sym} 1640 480 0 0 {name=l109 lab=sel_rp_buf}
C {lab_pin.sym} 1600 440 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1600 520 0 0 {name=l111 lab=VSS}
C {xschem/hv_inverter.sym} 1900 480 0 0 {name=xsel_rp_b_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {6u for 80 fF of gates and the wire} 1870 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 480 0 0 {name=l112 lab=sel_rp_buf}
C {lab_pin.sym} 1940 480 0 0 {name=l113 lab=SEL_RP_B}
C {lab_pin.sym} 1900 440 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1900 520 0 0 {name=l115 lab=VSS}
C {xschem/hv_nand3.sym} 1300 700 0 0 {name=xsel_rn nwidth=4u pwidth=3u}
T {as xsel_in} 1270 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 680 0 0 {name=l116 lab=phi1}
C {lab_pin.sym} 1260 700 0 0 {name=l117 lab=mode1_hv}
C {lab_pin.sym} 1260 720 0 0 {name=l118 lab=mode0_hv_b}
C {lab_pin.sym} 1340 700 0 0 {name=l119 lab=sel_rn_n}
C {lab_pin.sym} 1300 660 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1300 740 0 0 {name=l121 lab=VSS}
C {xschem/hv_inverter.sym} 1600 640 0 0 {name=xsel_rn_drive nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {as xsel_rp_drive} 1570 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 640 0 0 {name=l122 lab=sel_rn_n}
C {lab_pin.sym} 1640 640 0 0 {name=l123 lab=SEL_RN}
C {lab_pin.sym} 1600 600 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 1600 680 0 0 {name=l125 lab=VSS}
C {xschem/hv_inverter.sym} 1600 780 0 0 {name=xsel_rn_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives the 6u driver} 1570 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 780 0 0 {name=l126 lab=sel_rn_n}
C {lab_pin.sym} 1640 780 0 0 {name=l127 lab=sel_rn_buf}
C {lab_pin.sym} 1600 740 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 1600 820 0 0 {name=l129 lab=VSS}
C {xschem/hv_inverter.sym} 1900 780 0 0 {name=xsel_rn_b_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {as xsel_rp_b_drive} 1870 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 780 0 0 {name=l130 lab=sel_rn_buf}
C {lab_pin.sym} 1940 780 0 0 {name=l131 lab=SEL_RN_B}
C {lab_pin.sym} 1900 740 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 1900 820 0 0 {name=l133 lab=VSS}
C {xschem/hv_nand3.sym} 1300 1000 0 0 {name=xsel_cm nwidth=4u pwidth=3u}
T {as xsel_in} 1270 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 980 0 0 {name=l134 lab=phi1}
C {lab_pin.sym} 1260 1000 0 0 {name=l135 lab=mode1_hv}
C {lab_pin.sym} 1260 1020 0 0 {name=l136 lab=mode0_hv}
C {lab_pin.sym} 1340 1000 0 0 {name=l137 lab=sel_cm_n}
C {lab_pin.sym} 1300 960 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 1300 1040 0 0 {name=l139 lab=VSS}
C {xschem/hv_inverter.sym} 1600 940 0 0 {name=xsel_cm_drive nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {as xsel_rp_drive} 1570 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 940 0 0 {name=l140 lab=sel_cm_n}
C {lab_pin.sym} 1640 940 0 0 {name=l141 lab=SEL_CM}
C {lab_pin.sym} 1600 900 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1600 980 0 0 {name=l143 lab=VSS}
C {xschem/hv_inverter.sym} 1600 1080 0 0 {name=xsel_cm_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives the 6u driver} 1570 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 1080 0 0 {name=l144 lab=sel_cm_n}
C {lab_pin.sym} 1640 1080 0 0 {name=l145 lab=sel_cm_buf}
C {lab_pin.sym} 1600 1040 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 1600 1120 0 0 {name=l147 lab=VSS}
C {xschem/hv_inverter.sym} 1900 1080 0 0 {name=xsel_cm_b_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {as xsel_rp_b_drive} 1870 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 1080 0 0 {name=l148 lab=sel_cm_buf}
C {lab_pin.sym} 1940 1080 0 0 {name=l149 lab=SEL_CM_B}
C {lab_pin.sym} 1900 1040 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1900 1120 0 0 {name=l151 lab=VSS}
T {phi2 waits for every SEL_B} 2300 -60 0 0 0.3 0.3 {}
T {Each non-overlap is mostly a poly RC, because that spreads less over the corners than
gate delay does. The 0.6 ns at ff_m40 grows to 1.1 to 1.3 ns at ss_125.} 2300 -20 0 0 0.2 0.2 {}
C {xschem/hv_nand2.sym} 2400 100 0 0 {name=xidle_in_rp nwidth=6u pwidth=2u}
T {6u nmos holds idle_in_rp low while the inner pmos of xidle swings} 2370 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 90 0 0 {name=l152 lab=SEL_IN_B}
C {lab_pin.sym} 2360 110 0 0 {name=l153 lab=SEL_RP_B}
C {lab_pin.sym} 2440 100 0 0 {name=l154 lab=idle_in_rp}
C {lab_pin.sym} 2400 60 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2400 140 0 0 {name=l156 lab=VSS}
C {xschem/hv_nand2.sym} 2400 300 0 0 {name=xidle_rn_cm nwidth=6u pwidth=2u}
T {as xidle_in_rp} 2370 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 290 0 0 {name=l157 lab=SEL_RN_B}
C {lab_pin.sym} 2360 310 0 0 {name=l158 lab=SEL_CM_B}
C {lab_pin.sym} 2440 300 0 0 {name=l159 lab=idle_rn_cm}
C {lab_pin.sym} 2400 260 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 2400 340 0 0 {name=l161 lab=VSS}
C {xschem/hv_nor2.sym} 2700 200 0 0 {name=xidle nwidth=1u pwidth=8u}
T {8u series pmos, well below the 6 kohm of the RC. 1u nmos, as the falling edge is not timed
and a fast one kicks the NAND2 outputs through the 8u inner pmos} 2670 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 190 0 0 {name=l162 lab=idle_in_rp}
C {lab_pin.sym} 2660 210 0 0 {name=l163 lab=idle_rn_cm}
C {lab_pin.sym} 2740 200 0 0 {name=l164 lab=phi1_idle}
C {lab_pin.sym} 2700 160 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2700 240 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/rppd.sym} 2900 200 0 0 {name=Rphi1_off w=0.5e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {14u for 0.6 ns from phi1 off to phi2 on at ff_m40, with the 6u idle NAND2s} 2930 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 170 0 0 {name=l167 lab=phi1_idle}
C {lab_pin.sym} 2900 230 0 0 {name=l168 lab=phi1_off}
C {sg13g2_pr/cap_cmim.sym} 3100 260 0 0 {name=Cphi1_off model=cap_cmim w=3.78e-6 l=3.78e-6 m=1 spiceprefix=X}
T {22 fF, beside the 25 fF NAND2 input} 3130 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 230 0 0 {name=l169 lab=phi1_off}
C {lab_pin.sym} 3100 290 0 0 {name=l170 lab=VSS}
T {phi2} 2300 440 0 0 0.3 0.3 {}
C {xschem/hv_nand2.sym} 2400 600 0 0 {name=xphi2_gate nwidth=4u pwidth=4u}
T {4u, drives the PHI2 driver} 2370 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 590 0 0 {name=l171 lab=phi1_off}
C {lab_pin.sym} 2360 610 0 0 {name=l172 lab=trk_early_b}
C {lab_pin.sym} 2440 600 0 0 {name=l173 lab=phi2_n}
C {lab_pin.sym} 2400 560 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 2400 640 0 0 {name=l175 lab=VSS}
C {xschem/hv_inverter.sym} 2700 540 0 0 {name=xphi2_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {6u for a PHI2 edge under 0.5 ns into 100 fF at ss_125} 2670 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 540 0 0 {name=l176 lab=phi2_n}
C {lab_pin.sym} 2740 540 0 0 {name=l177 lab=PHI2}
C {lab_pin.sym} 2700 500 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 2700 580 0 0 {name=l179 lab=VSS}
C {xschem/hv_inverter.sym} 2700 700 0 0 {name=xphi2_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives the 8u driver} 2670 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 700 0 0 {name=l180 lab=phi2_n}
C {lab_pin.sym} 2740 700 0 0 {name=l181 lab=phi2_buf}
C {lab_pin.sym} 2700 660 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 2700 740 0 0 {name=l183 lab=VSS}
C {xschem/hv_inverter.sym} 3000 700 0 0 {name=xphi2_b_drive nwidth=8u pwidth=16u nlength=0.6u plength=0.5u}
T {8u for 120 fF of gates, the wire and the sense RC} 2970 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2960 700 0 0 {name=l184 lab=phi2_buf}
C {lab_pin.sym} 3040 700 0 0 {name=l185 lab=PHI2_B}
C {lab_pin.sym} 3000 660 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} 3000 740 0 0 {name=l187 lab=VSS}
T {PHI2_B turns last at the start of track, so phi1e and phi1 wait for it} 2300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 960 0 0 {name=Rphi2_off w=0.5e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {28u for 0.6 ns from phi2 off to phi1e on at ff_m40} 2430 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 930 0 0 {name=l188 lab=PHI2_B}
C {lab_pin.sym} 2400 990 0 0 {name=l189 lab=phi2_off}
C {sg13g2_pr/cap_cmim.sym} 2600 1020 0 0 {name=Cphi2_off model=cap_cmim w=3.78e-6 l=3.78e-6 m=1 spiceprefix=X}
T {as Cphi1_off} 2630 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 990 0 0 {name=l190 lab=phi2_off}
C {lab_pin.sym} 2600 1050 0 0 {name=l191 lab=VSS}
T {Output wire loads} 3300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3400 60 0 0 {name=Cwire1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 30 0 0 {name=l192 lab=PHI1E}
C {lab_pin.sym} 3400 90 0 0 {name=l193 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 60 0 0 {name=Cwire2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 30 0 0 {name=l194 lab=PHI1E_B}
C {lab_pin.sym} 3500 90 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 60 0 0 {name=Cwire3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 30 0 0 {name=l196 lab=PHI2}
C {lab_pin.sym} 3600 90 0 0 {name=l197 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 60 0 0 {name=Cwire4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3700 30 0 0 {name=l198 lab=PHI2_B}
C {lab_pin.sym} 3700 90 0 0 {name=l199 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 200 0 0 {name=Cwire5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 170 0 0 {name=l200 lab=SEL_IN}
C {lab_pin.sym} 3400 230 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 200 0 0 {name=Cwire6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 170 0 0 {name=l202 lab=SEL_IN_B}
C {lab_pin.sym} 3500 230 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 200 0 0 {name=Cwire7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 170 0 0 {name=l204 lab=SEL_RP}
C {lab_pin.sym} 3600 230 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 200 0 0 {name=Cwire8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3700 170 0 0 {name=l206 lab=SEL_RP_B}
C {lab_pin.sym} 3700 230 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 340 0 0 {name=Cwire9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 310 0 0 {name=l208 lab=SEL_RN}
C {lab_pin.sym} 3400 370 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 340 0 0 {name=Cwire10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 310 0 0 {name=l210 lab=SEL_RN_B}
C {lab_pin.sym} 3500 370 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 340 0 0 {name=Cwire11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 310 0 0 {name=l212 lab=SEL_CM}
C {lab_pin.sym} 3600 370 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 340 0 0 {name=Cwire12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3700 310 0 0 {name=l214 lab=SEL_CM_B}
C {lab_pin.sym} 3700 370 0 0 {name=l215 lab=VSS}
T {Mode line loads} 600 -560 0 0 0.3 0.3 {}
T {MODE is static for a whole capture, so its lines take 80 fF each. The slow edge and the load
keep the NAND3 inner nodes and the shifter outputs from being kicked past the rails.} 600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -420 0 0 {name=Cmode1 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -450 0 0 {name=l910 lab=mode1_hv}
C {lab_pin.sym} 600 -390 0 0 {name=l911 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 750 -420 0 0 {name=Cmode2 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -450 0 0 {name=l912 lab=mode1_hv_b}
C {lab_pin.sym} 750 -390 0 0 {name=l913 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -420 0 0 {name=Cmode3 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -450 0 0 {name=l914 lab=mode0_hv}
C {lab_pin.sym} 900 -390 0 0 {name=l915 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 -420 0 0 {name=Cmode4 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -450 0 0 {name=l916 lab=mode0_hv_b}
C {lab_pin.sym} 1050 -390 0 0 {name=l917 lab=VSS}
