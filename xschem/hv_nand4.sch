v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=C}
C {ipin.sym} -300 0 0 0 {name=p4 lab=D}
C {opin.sym} -300 20 0 0 {name=p5 lab=Y}
C {iopin.sym} -300 40 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p7 lab=VSS}
T {Each inner node is pulled to VDD by a keeper whenever a device below it is off, so none floats.} -300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -160 0 0 {name=M1 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sized by the instance} -260 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -160 0 0 {name=l1 lab=A}
C {lab_pin.sym} -280 -190 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -280 -160 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -130 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -160 0 0 {name=M2 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -160 0 0 {name=l5 lab=B}
C {lab_pin.sym} -80 -190 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -80 -160 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -80 -130 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -160 0 0 {name=M3 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -160 0 0 {name=l9 lab=C}
C {lab_pin.sym} 120 -190 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 120 -160 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 120 -130 0 0 {name=l12 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=M4 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -160 0 0 {name=l13 lab=D}
C {lab_pin.sym} 320 -190 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -160 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -130 0 0 {name=l16 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M5 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sized by the instance} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l20 lab=upper}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M6 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=B}
C {lab_pin.sym} 20 70 0 0 {name=l22 lab=upper}
C {lab_pin.sym} 20 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l24 lab=middle}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=C}
C {lab_pin.sym} 20 170 0 0 {name=l26 lab=middle}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=lower}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M8 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=D}
C {lab_pin.sym} 20 270 0 0 {name=l30 lab=lower}
C {lab_pin.sym} 20 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l32 lab=VSS}
T {Keepers} 300 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 60 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l33 lab=B}
C {lab_pin.sym} 320 30 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 320 90 0 0 {name=l36 lab=upper}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 60 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l37 lab=C}
C {lab_pin.sym} 520 30 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 520 60 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 520 90 0 0 {name=l40 lab=upper}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 60 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l41 lab=D}
C {lab_pin.sym} 720 30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 720 60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 720 90 0 0 {name=l44 lab=upper}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 160 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l45 lab=C}
C {lab_pin.sym} 520 130 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 520 160 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 520 190 0 0 {name=l48 lab=middle}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l49 lab=D}
C {lab_pin.sym} 720 130 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 720 160 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 720 190 0 0 {name=l52 lab=middle}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 260 0 0 {name=l53 lab=D}
C {lab_pin.sym} 720 230 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 720 260 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 720 290 0 0 {name=l56 lab=lower}
