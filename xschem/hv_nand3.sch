v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=C}
C {opin.sym} -400 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 20 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -120 0 0 {name=M1 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sized by the instance} -160 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -120 0 0 {name=l1 lab=A}
C {lab_pin.sym} -180 -150 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -120 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -90 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M2 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sized by the instance} 40 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -120 0 0 {name=l5 lab=B}
C {lab_pin.sym} 20 -150 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -90 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=M3 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sized by the instance} 240 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -120 0 0 {name=l9 lab=C}
C {lab_pin.sym} 220 -150 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -120 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -90 0 0 {name=l12 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M4 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {A next to the output, for the timed input} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=upper}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M5 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sized by the instance} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=B}
C {lab_pin.sym} 20 70 0 0 {name=l18 lab=upper}
C {lab_pin.sym} 20 100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l20 lab=lower}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M6 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sized by the instance} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=C}
C {lab_pin.sym} 20 170 0 0 {name=l22 lab=lower}
C {lab_pin.sym} 20 200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=VSS}
T {Stack node hold} 400 -20 0 0 0.3 0.3 {}
T {With B or C low an inner node would float at a rail, and the next edge would kick it past
the rail through the gate capacitance, so the drain above it sees more than VDD. The small pmos
make lower an inverter on C and upper a NAND2 of B and C, so every inner node has a driver.} 400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 160 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1u, as B and C are static mode lines} 460 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 160 0 0 {name=l25 lab=B}
C {lab_pin.sym} 440 130 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 440 160 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 440 190 0 0 {name=l28 lab=upper}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 160 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M7} 660 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 160 0 0 {name=l29 lab=C}
C {lab_pin.sym} 640 130 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 640 160 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 640 190 0 0 {name=l32 lab=lower}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 160 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M7, holds upper while C is low and B is high} 860 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 160 0 0 {name=l33 lab=C}
C {lab_pin.sym} 840 130 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 840 160 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 840 190 0 0 {name=l36 lab=upper}
