v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=B}
C {opin.sym} -300 -20 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 0 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -120 0 0 {name=M1 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sized by the instance} -60 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -120 0 0 {name=l1 lab=A}
C {lab_pin.sym} -80 -150 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -120 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -90 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -120 0 0 {name=M2 l=0.5u w='pwidth' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sized by the instance} 140 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -120 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 -150 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -90 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {A next to the output, for the timed input} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=stack}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M4 l=0.6u w='nwidth' ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sized by the instance} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=B}
C {lab_pin.sym} 20 70 0 0 {name=l14 lab=stack}
C {lab_pin.sym} 20 100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l16 lab=VSS}
T {Stack node hold} 300 -20 0 0 0.3 0.3 {}
T {With B low the stack node would float at VSS, and the next edge of A or B would kick it
below VSS through the gate capacitance, so the drain above it sees more than VDD. The added
device makes the node the output of an inverter on B, so it always has a driver.} 300 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 160 0 0 {name=M5 l=0.5u w='nwidth/2' ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half the nmos width, so the node also stands the edge of A while held at VDD} 360 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 160 0 0 {name=l17 lab=B}
C {lab_pin.sym} 340 130 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 340 160 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 340 190 0 0 {name=l20 lab=stack}
