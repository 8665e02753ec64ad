v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -240 0 0 {name=p4 lab=IN}
C {opin.sym} -500 -220 0 0 {name=p5 lab=OUT}
C {opin.sym} -500 -200 0 0 {name=p6 lab=OUT_B}
T {Inverted input at VDDL} -420 -140 0 0 0.3 0.3 {}
T {The complement is made on hv devices, since thin-oxide devices serve only as cascoded inputs.} -420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -60 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4u, as VDDL is only 0.4 V above the pmos Vth at ss_m40} -360 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -60 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -380 -90 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} -380 -60 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} -380 -30 0 0 {name=l4 lab=in_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 60 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u, half the pmos} -360 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 60 0 0 {name=l5 lab=IN}
C {lab_pin.sym} -380 30 0 0 {name=l6 lab=in_b}
C {lab_pin.sym} -380 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 90 0 0 {name=l8 lab=VSS}
T {Cross-coupled stage} -100 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M3 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.5u, weak enough to flip with VDD 3.63 V and VDDL 1.08 V, sf and fs included} 40 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -240 0 0 {name=l9 lab=node_b}
C {lab_pin.sym} 20 -270 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -240 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -210 0 0 {name=l12 lab=node_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M4 l=0.6u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.6u, since its gate sits at 0 V below a 3.63 V drain while VDDL is down. 48u holds the lv drain under 1.1 V and outdrives the load by far, which keeps the delay from following VDDL} 40 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -120 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 20 -150 0 0 {name=l14 lab=node_a}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -90 0 0 {name=l16 lab=drain_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12u thin-oxide input, so the cascode sets the current} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l18 lab=drain_a}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -240 0 0 {name=M6 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M3} 340 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -240 0 0 {name=l21 lab=node_a}
C {lab_pin.sym} 320 -270 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 320 -240 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -210 0 0 {name=l24 lab=node_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=M7 l=0.6u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M4} 340 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -120 0 0 {name=l25 lab=VDDL}
C {lab_pin.sym} 320 -150 0 0 {name=l26 lab=node_b}
C {lab_pin.sym} 320 -120 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 -90 0 0 {name=l28 lab=drain_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 340 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=in_b}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=drain_b}
C {lab_pin.sym} 320 0 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 30 0 0 {name=l32 lab=VSS}
T {Output inverters} 560 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -240 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4u for a sharp edge into about 20 fF of gates} 640 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -240 0 0 {name=l33 lab=node_a}
C {lab_pin.sym} 620 -270 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -240 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -210 0 0 {name=l36 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=M10 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2u, half the pmos} 640 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -120 0 0 {name=l37 lab=node_a}
C {lab_pin.sym} 620 -150 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 620 -120 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -90 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -240 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches M9} 940 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -240 0 0 {name=l41 lab=node_b}
C {lab_pin.sym} 920 -270 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 920 -240 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 920 -210 0 0 {name=l44 lab=OUT_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=M12 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches M10} 940 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -120 0 0 {name=l45 lab=node_b}
C {lab_pin.sym} 920 -150 0 0 {name=l46 lab=OUT_B}
C {lab_pin.sym} 920 -120 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 -90 0 0 {name=l48 lab=VSS}
