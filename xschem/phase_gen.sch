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
T {Cascode bias} -100 -900 0 0 0.3 0.3 {}
T {The level-shifter cascodes sit on about 1.5 V, two nmos Vgs, rather than on VDDL. With the gate on
VDDL the cascode set the pull-down current, and the CLK to phi1e delay followed VDDL. The current
comes from VDDL through Rbias, so BIAS moves only 5 to 8 mV for 20 mV of VDDL, and it sits below
1 V while VDDL is down.} -100 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -680 0 0 {name=Mbias_sink l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -680 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} 20 -710 0 0 {name=l2 lab=bias_mirror}
C {lab_pin.sym} 20 -680 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -650 0 0 {name=l4 lab=bias_source}
C {sg13g2_pr/rhigh.sym} 100 -560 0 0 {name=Rbias w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {about 1 to 6 uA} 130 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -590 0 0 {name=l5 lab=bias_source}
C {lab_pin.sym} 100 -530 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -760 0 0 {name=Mbias_mirror_in l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -760 0 0 {name=l7 lab=bias_mirror}
C {lab_pin.sym} 320 -790 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 320 -760 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -730 0 0 {name=l10 lab=bias_mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -760 0 0 {name=Mbias_mirror_out l=2u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
T {three times the sink current, so that BIAS settles within 100 ns of VDDL} 540 -800 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -760 0 0 {name=l11 lab=bias_mirror}
C {lab_pin.sym} 520 -790 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 520 -760 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 520 -730 0 0 {name=l14 lab=bias}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -660 0 0 {name=Mbias_upper l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -660 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 720 -690 0 0 {name=l16 lab=bias}
C {lab_pin.sym} 720 -660 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 720 -630 0 0 {name=l18 lab=bias_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -560 0 0 {name=Mbias_lower l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -560 0 0 {name=l19 lab=bias_mid}
C {lab_pin.sym} 720 -590 0 0 {name=l20 lab=bias_mid}
C {lab_pin.sym} 720 -560 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 720 -530 0 0 {name=l22 lab=VSS}
T {Level shifters} -100 -460 0 0 0.3 0.3 {}
T {MODE and WIN reach the shifters through 20 kohm, which slows their edges at the thin-oxide
gates. A sharp fall there kicked the shifter node below VSS. CLK has no resistor.} -100 -430 0 0 0.2 0.2 {}
C {xschem/hv_clock_shifter.sym} 0 -300 0 0 {name=xshift_clk}
C {lab_pin.sym} 20 -360 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l24 lab=VDDL}
C {lab_pin.sym} 0 -240 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -20 -240 0 0 {name=l26 lab=bias}
C {lab_pin.sym} -60 -300 0 0 {name=l27 lab=CLK}
C {lab_pin.sym} 60 -310 0 0 {name=l28 lab=clk_fast_b}
C {lab_pin.sym} 60 -290 0 0 {name=l29 lab=clk_hv_b}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=Rwin_in w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l30 lab=WIN}
C {lab_pin.sym} 300 -270 0 0 {name=l31 lab=win_in}
C {xschem/level_shifter.sym} 400 -300 0 0 {name=xshift_win nwidth=0.5u pwidth=1u}
T {small outputs, for slow edges} 370 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -360 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 380 -360 0 0 {name=l33 lab=VDDL}
C {lab_pin.sym} 400 -240 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 380 -240 0 0 {name=l35 lab=bias}
C {lab_pin.sym} 340 -300 0 0 {name=l36 lab=win_in}
C {lab_pin.sym} 460 -310 0 0 {name=l37 lab=win_hv}
C {lab_pin.sym} 460 -290 0 0 {name=l38 lab=win_hv_b}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=Rmode1_in w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l39 lab=MODE1}
C {lab_pin.sym} 700 -270 0 0 {name=l40 lab=mode1_in}
C {xschem/level_shifter.sym} 800 -300 0 0 {name=xshift_mode1 nwidth=0.5u pwidth=1u}
C {lab_pin.sym} 820 -360 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 -360 0 0 {name=l42 lab=VDDL}
C {lab_pin.sym} 800 -240 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 780 -240 0 0 {name=l44 lab=bias}
C {lab_pin.sym} 740 -300 0 0 {name=l45 lab=mode1_in}
C {lab_pin.sym} 860 -310 0 0 {name=l46 lab=mode1_hv}
C {lab_pin.sym} 860 -290 0 0 {name=l47 lab=mode1_hv_b}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=Rmode0_in w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l48 lab=MODE0}
C {lab_pin.sym} 1100 -270 0 0 {name=l49 lab=mode0_in}
C {xschem/level_shifter.sym} 1200 -300 0 0 {name=xshift_mode0 nwidth=0.5u pwidth=1u}
C {lab_pin.sym} 1220 -360 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1180 -360 0 0 {name=l51 lab=VDDL}
C {lab_pin.sym} 1200 -240 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1180 -240 0 0 {name=l53 lab=bias}
C {lab_pin.sym} 1140 -300 0 0 {name=l54 lab=mode0_in}
C {lab_pin.sym} 1260 -310 0 0 {name=l55 lab=mode0_hv}
C {lab_pin.sym} 1260 -290 0 0 {name=l56 lab=mode0_hv_b}
T {WIN delay} -100 -60 0 0 0.3 0.3 {}
T {WIN and MODE come from flip-flops on the same CLK edge, as little as 0.1 ns after it.
WIN is held back here by a poly RC between two plain inverters, so that CLK always closes the
track gate first. Long-channel inverters were kicked past the rails by their own gate-drain
capacitance, so the delay sits in the RC.} -100 -20 0 0 0.2 0.2 {}
C {xschem/hv_inverter.sym} 0 100 0 0 {name=xwin_delay1 nwidth=1u pwidth=2u nlength=0.6u plength=0.5u}
T {drives the RC} -30 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 100 0 0 {name=l57 lab=win_hv}
C {lab_pin.sym} 40 100 0 0 {name=l58 lab=win_delay1}
C {lab_pin.sym} 0 60 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 0 140 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=Cwin_drive model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {holds the inverter output against its own edge} 130 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 190 0 0 {name=l61 lab=win_delay1}
C {lab_pin.sym} 100 250 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=Rwin_delay w=0.5e-6 l=24e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l63 lab=win_delay1}
C {lab_pin.sym} 100 230 0 0 {name=l64 lab=win_rc}
C {sg13g2_pr/cap_cmim.sym} 300 220 0 0 {name=Cwin_delay model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {54 fF} 330 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 190 0 0 {name=l65 lab=win_rc}
C {lab_pin.sym} 300 250 0 0 {name=l66 lab=VSS}
C {xschem/hv_inverter.sym} 200 100 0 0 {name=xwin_delay2 nwidth=1u pwidth=2u nlength=0.6u plength=0.5u}
T {restores the edge} 170 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 100 0 0 {name=l67 lab=win_rc}
C {lab_pin.sym} 240 100 0 0 {name=l68 lab=win_late}
C {lab_pin.sym} 200 60 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 200 140 0 0 {name=l70 lab=VSS}
T {Track gates} -100 340 0 0 0.3 0.3 {}
T {phi1e falls on the rising CLK straight from the clock shifter node, through the phi1e gate
and its driver. enable holds phi1e off until WIN is in and PHI2_B has turned, and
trk_early_b, from the other shifter output, ends phi2 on the falling CLK.} -100 380 0 0 0.2 0.2 {}
C {xschem/hv_nand2.sym} 0 500 0 0 {name=xtrack_early nwidth=2u pwidth=2u}
C {lab_pin.sym} -40 490 0 0 {name=l71 lab=clk_hv_b}
C {lab_pin.sym} -40 510 0 0 {name=l72 lab=win_late}
C {lab_pin.sym} 40 500 0 0 {name=l73 lab=trk_early_b}
C {lab_pin.sym} 0 460 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 0 540 0 0 {name=l75 lab=VSS}
C {xschem/hv_nand2.sym} 400 500 0 0 {name=xenable nwidth=2u pwidth=2u}
C {lab_pin.sym} 360 490 0 0 {name=l76 lab=win_late}
C {lab_pin.sym} 360 510 0 0 {name=l77 lab=phi2_off}
C {lab_pin.sym} 440 500 0 0 {name=l78 lab=enable_n}
C {lab_pin.sym} 400 460 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 400 540 0 0 {name=l80 lab=VSS}
C {xschem/hv_inverter.sym} 700 500 0 0 {name=xenable_buffer nwidth=1u pwidth=2u nlength=0.6u plength=0.5u}
C {lab_pin.sym} 660 500 0 0 {name=l81 lab=enable_n}
C {lab_pin.sym} 740 500 0 0 {name=l82 lab=enable}
C {lab_pin.sym} 700 460 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 700 540 0 0 {name=l84 lab=VSS}
T {phi1e and phi1} -100 640 0 0 0.3 0.3 {}
C {xschem/hv_nand2_fast.sym} 0 800 0 0 {name=xphi1e_gate nwidth=1u pwidth=6u nwidth_b=4u}
T {6u pmos raise phi1e_n as the shifter node falls} -30 850 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 790 0 0 {name=l85 lab=clk_fast_b}
C {lab_pin.sym} -40 810 0 0 {name=l86 lab=enable}
C {lab_pin.sym} 40 800 0 0 {name=l87 lab=phi1e_n}
C {lab_pin.sym} 0 760 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 0 840 0 0 {name=l89 lab=VSS}
C {xschem/hv_inverter.sym} 300 740 0 0 {name=xphi1e_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {6u for a PHI1E edge under 0.5 ns into 80 fF at ss_125} 270 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 740 0 0 {name=l90 lab=phi1e_n}
C {lab_pin.sym} 340 740 0 0 {name=l91 lab=PHI1E}
C {lab_pin.sym} 300 700 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 300 780 0 0 {name=l93 lab=VSS}
C {xschem/hv_inverter.sym} 300 900 0 0 {name=xphi1e_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives xphi1e_b_drive and the phi1 delay} 270 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 900 0 0 {name=l94 lab=phi1e_n}
C {lab_pin.sym} 340 900 0 0 {name=l95 lab=phi1e_buf}
C {lab_pin.sym} 300 860 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 300 940 0 0 {name=l97 lab=VSS}
C {xschem/hv_inverter.sym} 600 900 0 0 {name=xphi1e_b_drive nwidth=5u pwidth=10u nlength=0.6u plength=0.5u}
T {as xphi1e_drive} 570 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 900 0 0 {name=l98 lab=phi1e_buf}
C {lab_pin.sym} 640 900 0 0 {name=l99 lab=PHI1E_B}
C {lab_pin.sym} 600 860 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 600 940 0 0 {name=l101 lab=VSS}
C {xschem/hv_inverter.sym} 600 1060 0 0 {name=xphi1_delay nwidth=2.5u pwidth=5u nlength=0.6u plength=0.5u}
T {two stages, so phi1 falls 0.4 ns after phi1e at ff_m40} 570 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1060 0 0 {name=l102 lab=phi1e_buf}
C {lab_pin.sym} 640 1060 0 0 {name=l103 lab=phi1_n}
C {lab_pin.sym} 600 1020 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 600 1100 0 0 {name=l105 lab=VSS}
C {xschem/hv_inverter.sym} 900 1060 0 0 {name=xphi1_buffer nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {3u, drives the four select gates} 870 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1060 0 0 {name=l106 lab=phi1_n}
C {lab_pin.sym} 940 1060 0 0 {name=l107 lab=phi1}
C {lab_pin.sym} 900 1020 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 900 1100 0 0 {name=l109 lab=VSS}
T {Mode selects} 1200 -60 0 0 0.3 0.3 {}
T {MODE is decoded on its own, and each select is a NAND2 of phi1 and its decoded mode.
A NAND3 of phi1 and both MODE bits left its inner nodes floating, and MODE edges kicked
them below VSS.} 1200 -20 0 0 0.2 0.2 {}
C {xschem/hv_nor2.sym} 1000 100 0 0 {name=xdecode_in nwidth=1u pwidth=1u}
T {static while phi1 is low} 970 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 90 0 0 {name=l110 lab=mode1_hv}
C {lab_pin.sym} 960 110 0 0 {name=l111 lab=mode0_hv}
C {lab_pin.sym} 1040 100 0 0 {name=l112 lab=mode_in}
C {lab_pin.sym} 1000 60 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1000 140 0 0 {name=l114 lab=VSS}
C {xschem/hv_nand2.sym} 1300 100 0 0 {name=xsel_in nwidth=2u pwidth=3u}
C {lab_pin.sym} 1260 90 0 0 {name=l115 lab=phi1}
C {lab_pin.sym} 1260 110 0 0 {name=l116 lab=mode_in}
C {lab_pin.sym} 1340 100 0 0 {name=l117 lab=sel_in_n}
C {lab_pin.sym} 1300 60 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1300 140 0 0 {name=l119 lab=VSS}
C {xschem/hv_inverter.sym} 1600 40 0 0 {name=xsel_in_drive nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {2u for two bootswitch EN inputs (19 fF) and the wire} 1570 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 40 0 0 {name=l120 lab=sel_in_n}
C {lab_pin.sym} 1640 40 0 0 {name=l121 lab=SEL_IN}
C {lab_pin.sym} 1600 0 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1600 80 0 0 {name=l123 lab=VSS}
C {xschem/hv_inverter.sym} 1600 180 0 0 {name=xsel_in_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
C {lab_pin.sym} 1560 180 0 0 {name=l124 lab=sel_in_n}
C {lab_pin.sym} 1640 180 0 0 {name=l125 lab=sel_in_buf}
C {lab_pin.sym} 1600 140 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1600 220 0 0 {name=l127 lab=VSS}
C {xschem/hv_inverter.sym} 1900 180 0 0 {name=xsel_in_b_drive nwidth=4u pwidth=8u nlength=0.6u plength=0.5u}
T {4u for two bootswitch EN_B inputs (50 fF) and the wire} 1870 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 180 0 0 {name=l128 lab=sel_in_buf}
C {lab_pin.sym} 1940 180 0 0 {name=l129 lab=SEL_IN_B}
C {lab_pin.sym} 1900 140 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 1900 220 0 0 {name=l131 lab=VSS}
C {xschem/hv_nor2.sym} 1000 400 0 0 {name=xdecode_rp nwidth=1u pwidth=1u}
C {lab_pin.sym} 960 390 0 0 {name=l132 lab=mode1_hv}
C {lab_pin.sym} 960 410 0 0 {name=l133 lab=mode0_hv_b}
C {lab_pin.sym} 1040 400 0 0 {name=l134 lab=mode_rp}
C {lab_pin.sym} 1000 360 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1000 440 0 0 {name=l136 lab=VSS}
C {xschem/hv_nand2.sym} 1300 400 0 0 {name=xsel_rp nwidth=2u pwidth=3u}
C {lab_pin.sym} 1260 390 0 0 {name=l137 lab=phi1}
C {lab_pin.sym} 1260 410 0 0 {name=l138 lab=mode_rp}
C {lab_pin.sym} 1340 400 0 0 {name=l139 lab=sel_rp_n}
C {lab_pin.sym} 1300 360 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1300 440 0 0 {name=l141 lab=VSS}
C {xschem/hv_inverter.sym} 1600 340 0 0 {name=xsel_rp_drive nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {3u for 40 fF of gates and the wire} 1570 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 340 0 0 {name=l142 lab=sel_rp_n}
C {lab_pin.sym} 1640 340 0 0 {name=l143 lab=SEL_RP}
C {lab_pin.sym} 1600 300 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 1600 380 0 0 {name=l145 lab=VSS}
C {xschem/hv_inverter.sym} 1600 480 0 0 {name=xsel_rp_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
C {lab_pin.sym} 1560 480 0 0 {name=l146 lab=sel_rp_n}
C {lab_pin.sym} 1640 480 0 0 {name=l147 lab=sel_rp_buf}
C {lab_pin.sym} 1600 440 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 1600 520 0 0 {name=l149 lab=VSS}
C {xschem/hv_inverter.sym} 1900 480 0 0 {name=xsel_rp_b_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {6u for 80 fF of gates and the wire} 1870 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 480 0 0 {name=l150 lab=sel_rp_buf}
C {lab_pin.sym} 1940 480 0 0 {name=l151 lab=SEL_RP_B}
C {lab_pin.sym} 1900 440 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 1900 520 0 0 {name=l153 lab=VSS}
C {xschem/hv_nor2.sym} 1000 700 0 0 {name=xdecode_rn nwidth=1u pwidth=1u}
C {lab_pin.sym} 960 690 0 0 {name=l154 lab=mode1_hv_b}
C {lab_pin.sym} 960 710 0 0 {name=l155 lab=mode0_hv}
C {lab_pin.sym} 1040 700 0 0 {name=l156 lab=mode_rn}
C {lab_pin.sym} 1000 660 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1000 740 0 0 {name=l158 lab=VSS}
C {xschem/hv_nand2.sym} 1300 700 0 0 {name=xsel_rn nwidth=2u pwidth=3u}
C {lab_pin.sym} 1260 690 0 0 {name=l159 lab=phi1}
C {lab_pin.sym} 1260 710 0 0 {name=l160 lab=mode_rn}
C {lab_pin.sym} 1340 700 0 0 {name=l161 lab=sel_rn_n}
C {lab_pin.sym} 1300 660 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1300 740 0 0 {name=l163 lab=VSS}
C {xschem/hv_inverter.sym} 1600 640 0 0 {name=xsel_rn_drive nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {as xsel_rp_drive} 1570 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 640 0 0 {name=l164 lab=sel_rn_n}
C {lab_pin.sym} 1640 640 0 0 {name=l165 lab=SEL_RN}
C {lab_pin.sym} 1600 600 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 1600 680 0 0 {name=l167 lab=VSS}
C {xschem/hv_inverter.sym} 1600 780 0 0 {name=xsel_rn_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
C {lab_pin.sym} 1560 780 0 0 {name=l168 lab=sel_rn_n}
C {lab_pin.sym} 1640 780 0 0 {name=l169 lab=sel_rn_buf}
C {lab_pin.sym} 1600 740 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 1600 820 0 0 {name=l171 lab=VSS}
C {xschem/hv_inverter.sym} 1900 780 0 0 {name=xsel_rn_b_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {as xsel_rp_b_drive} 1870 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 780 0 0 {name=l172 lab=sel_rn_buf}
C {lab_pin.sym} 1940 780 0 0 {name=l173 lab=SEL_RN_B}
C {lab_pin.sym} 1900 740 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 1900 820 0 0 {name=l175 lab=VSS}
C {xschem/hv_nor2.sym} 1000 1000 0 0 {name=xdecode_cm nwidth=1u pwidth=1u}
C {lab_pin.sym} 960 990 0 0 {name=l176 lab=mode1_hv_b}
C {lab_pin.sym} 960 1010 0 0 {name=l177 lab=mode0_hv_b}
C {lab_pin.sym} 1040 1000 0 0 {name=l178 lab=mode_cm}
C {lab_pin.sym} 1000 960 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1000 1040 0 0 {name=l180 lab=VSS}
C {xschem/hv_nand2.sym} 1300 1000 0 0 {name=xsel_cm nwidth=2u pwidth=3u}
C {lab_pin.sym} 1260 990 0 0 {name=l181 lab=phi1}
C {lab_pin.sym} 1260 1010 0 0 {name=l182 lab=mode_cm}
C {lab_pin.sym} 1340 1000 0 0 {name=l183 lab=sel_cm_n}
C {lab_pin.sym} 1300 960 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1300 1040 0 0 {name=l185 lab=VSS}
C {xschem/hv_inverter.sym} 1600 940 0 0 {name=xsel_cm_drive nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {as xsel_rp_drive} 1570 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 940 0 0 {name=l186 lab=sel_cm_n}
C {lab_pin.sym} 1640 940 0 0 {name=l187 lab=SEL_CM}
C {lab_pin.sym} 1600 900 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 1600 980 0 0 {name=l189 lab=VSS}
C {xschem/hv_inverter.sym} 1600 1080 0 0 {name=xsel_cm_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
C {lab_pin.sym} 1560 1080 0 0 {name=l190 lab=sel_cm_n}
C {lab_pin.sym} 1640 1080 0 0 {name=l191 lab=sel_cm_buf}
C {lab_pin.sym} 1600 1040 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 1600 1120 0 0 {name=l193 lab=VSS}
C {xschem/hv_inverter.sym} 1900 1080 0 0 {name=xsel_cm_b_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {as xsel_rp_b_drive} 1870 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 1080 0 0 {name=l194 lab=sel_cm_buf}
C {lab_pin.sym} 1940 1080 0 0 {name=l195 lab=SEL_CM_B}
C {lab_pin.sym} 1900 1040 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 1900 1120 0 0 {name=l197 lab=VSS}
T {phi2 waits for every SEL_B} 2300 -60 0 0 0.3 0.3 {}
T {Each non-overlap is mostly a poly RC, because that spreads less over the corners than
gate delay does. Only one SEL_B moves in a capture, so the NAND4 never has two inputs low.} 2300 -20 0 0 0.2 0.2 {}
C {xschem/hv_nand4.sym} 2400 160 0 0 {name=xidle nwidth=1.5u pwidth=2u}
T {narrow, a SEL_B edge kicks its output through the top device} 2370 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 130 0 0 {name=l198 lab=SEL_IN_B}
C {lab_pin.sym} 2360 150 0 0 {name=l199 lab=SEL_RP_B}
C {lab_pin.sym} 2360 170 0 0 {name=l200 lab=SEL_RN_B}
C {lab_pin.sym} 2360 190 0 0 {name=l201 lab=SEL_CM_B}
C {lab_pin.sym} 2460 160 0 0 {name=l202 lab=phi1_busy}
C {lab_pin.sym} 2400 100 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2400 220 0 0 {name=l204 lab=VSS}
C {xschem/hv_inverter.sym} 2700 160 0 0 {name=xidle_drive nwidth=3u pwidth=6u nlength=0.6u plength=0.5u}
T {also loads phi1_busy against those kicks} 2670 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 160 0 0 {name=l205 lab=phi1_busy}
C {lab_pin.sym} 2740 160 0 0 {name=l206 lab=phi1_idle}
C {lab_pin.sym} 2700 120 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 2700 200 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2850 300 0 0 {name=Cphi1_idle model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {holds the driver output} 2880 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2850 270 0 0 {name=l209 lab=phi1_idle}
C {lab_pin.sym} 2850 330 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/rppd.sym} 2950 160 0 0 {name=Rphi1_off w=0.5e-6 l=6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6u for 0.6 ns from phi1 off to phi2 on at ff_m40} 2980 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2950 130 0 0 {name=l211 lab=phi1_idle}
C {lab_pin.sym} 2950 190 0 0 {name=l212 lab=phi1_off}
C {sg13g2_pr/cap_cmim.sym} 3100 300 0 0 {name=Cphi1_off model=cap_cmim w=3.78e-6 l=3.78e-6 m=1 spiceprefix=X}
T {22 fF, beside the 25 fF NAND2 input} 3130 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 270 0 0 {name=l213 lab=phi1_off}
C {lab_pin.sym} 3100 330 0 0 {name=l214 lab=VSS}
T {phi2} 2300 440 0 0 0.3 0.3 {}
C {xschem/hv_nand2.sym} 2400 600 0 0 {name=xphi2_gate nwidth=4u pwidth=4u}
T {the RC node on the bottom input, where the stack cannot kick it} 2370 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 590 0 0 {name=l215 lab=trk_early_b}
C {lab_pin.sym} 2360 610 0 0 {name=l216 lab=phi1_off}
C {lab_pin.sym} 2440 600 0 0 {name=l217 lab=phi2_n}
C {lab_pin.sym} 2400 560 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 2400 640 0 0 {name=l219 lab=VSS}
C {xschem/hv_inverter.sym} 2700 540 0 0 {name=xphi2_drive nwidth=6u pwidth=12u nlength=0.6u plength=0.5u}
T {6u for a PHI2 edge under 0.5 ns into 100 fF at ss_125} 2670 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 540 0 0 {name=l220 lab=phi2_n}
C {lab_pin.sym} 2740 540 0 0 {name=l221 lab=PHI2}
C {lab_pin.sym} 2700 500 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 2700 580 0 0 {name=l223 lab=VSS}
C {xschem/hv_inverter.sym} 2700 700 0 0 {name=xphi2_buffer nwidth=2u pwidth=4u nlength=0.6u plength=0.5u}
T {drives the 8u driver} 2670 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 700 0 0 {name=l224 lab=phi2_n}
C {lab_pin.sym} 2740 700 0 0 {name=l225 lab=phi2_buf}
C {lab_pin.sym} 2700 660 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 2700 740 0 0 {name=l227 lab=VSS}
C {xschem/hv_inverter.sym} 3000 700 0 0 {name=xphi2_b_drive nwidth=9u pwidth=18u nlength=0.6u plength=0.5u}
T {9u for 120 fF of gates, the wire and the phi2_off RC} 2970 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2960 700 0 0 {name=l228 lab=phi2_buf}
C {lab_pin.sym} 3040 700 0 0 {name=l229 lab=PHI2_B}
C {lab_pin.sym} 3000 660 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 3000 740 0 0 {name=l231 lab=VSS}
T {PHI2_B turns last at the start of track, so phi1e and phi1 wait for it} 2300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 960 0 0 {name=Rphi2_off w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12u for 0.7 ns from phi2 off to phi1e on at ff_m40} 2430 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 930 0 0 {name=l232 lab=PHI2_B}
C {lab_pin.sym} 2400 990 0 0 {name=l233 lab=phi2_off}
C {sg13g2_pr/cap_cmim.sym} 2600 1020 0 0 {name=Cphi2_off model=cap_cmim w=3.78e-6 l=3.78e-6 m=1 spiceprefix=X}
T {as Cphi1_off} 2630 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 990 0 0 {name=l234 lab=phi2_off}
C {lab_pin.sym} 2600 1050 0 0 {name=l235 lab=VSS}
T {Output wire loads} 3300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3400 60 0 0 {name=Cwire1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 30 0 0 {name=l236 lab=PHI1E}
C {lab_pin.sym} 3400 90 0 0 {name=l237 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 60 0 0 {name=Cwire2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 30 0 0 {name=l238 lab=PHI1E_B}
C {lab_pin.sym} 3500 90 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 60 0 0 {name=Cwire3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 30 0 0 {name=l240 lab=PHI2}
C {lab_pin.sym} 3600 90 0 0 {name=l241 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 60 0 0 {name=Cwire4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3700 30 0 0 {name=l242 lab=PHI2_B}
C {lab_pin.sym} 3700 90 0 0 {name=l243 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 200 0 0 {name=Cwire5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 170 0 0 {name=l244 lab=SEL_IN}
C {lab_pin.sym} 3400 230 0 0 {name=l245 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 200 0 0 {name=Cwire6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 170 0 0 {name=l246 lab=SEL_IN_B}
C {lab_pin.sym} 3500 230 0 0 {name=l247 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 200 0 0 {name=Cwire7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 170 0 0 {name=l248 lab=SEL_RP}
C {lab_pin.sym} 3600 230 0 0 {name=l249 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 200 0 0 {name=Cwire8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3700 170 0 0 {name=l250 lab=SEL_RP_B}
C {lab_pin.sym} 3700 230 0 0 {name=l251 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 340 0 0 {name=Cwire9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 310 0 0 {name=l252 lab=SEL_RN}
C {lab_pin.sym} 3400 370 0 0 {name=l253 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 340 0 0 {name=Cwire10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 310 0 0 {name=l254 lab=SEL_RN_B}
C {lab_pin.sym} 3500 370 0 0 {name=l255 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 340 0 0 {name=Cwire11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 310 0 0 {name=l256 lab=SEL_CM}
C {lab_pin.sym} 3600 370 0 0 {name=l257 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 340 0 0 {name=Cwire12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3700 310 0 0 {name=l258 lab=SEL_CM_B}
C {lab_pin.sym} 3700 370 0 0 {name=l259 lab=VSS}
