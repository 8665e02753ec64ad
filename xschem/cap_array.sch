v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BPP}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=SUMP}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=BPN}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
T {Cs = 2 pF a side: 16 units of 125 fF, top plate (PLUS) on SUM} -400 -500 0 0 0.3 0.3 {}
T {VSS holds only the layout's ring of 28 dummy units (both plates), which LVS drops} -400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP0 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BPP}
T {9.08 um square: 125 fF unit, one draw each for matching} 20 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CP1 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=SUMP}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CP2 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=SUMP}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CP3 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=SUMP}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CP4 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=SUMP}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CP5 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=SUMP}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CP6 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=SUMP}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CP7 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=SUMP}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CP8 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=SUMP}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CP9 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=SUMP}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CP10 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=SUMP}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CP11 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=SUMP}
C {lab_pin.sym} 1100 30 0 0 {name=l24 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CP12 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=SUMP}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CP13 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l27 lab=SUMP}
C {lab_pin.sym} 1300 30 0 0 {name=l28 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CP14 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=SUMP}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CP15 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l31 lab=SUMP}
C {lab_pin.sym} 1500 30 0 0 {name=l32 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CN0 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=SUMN}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=BPN}
T {9.08 um square: 125 fF unit, one draw each for matching} 20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CN1 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l35 lab=SUMN}
C {lab_pin.sym} 100 430 0 0 {name=l36 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CN2 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l37 lab=SUMN}
C {lab_pin.sym} 200 430 0 0 {name=l38 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CN3 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l39 lab=SUMN}
C {lab_pin.sym} 300 430 0 0 {name=l40 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CN4 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l41 lab=SUMN}
C {lab_pin.sym} 400 430 0 0 {name=l42 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CN5 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l43 lab=SUMN}
C {lab_pin.sym} 500 430 0 0 {name=l44 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CN6 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l45 lab=SUMN}
C {lab_pin.sym} 600 430 0 0 {name=l46 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=CN7 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l47 lab=SUMN}
C {lab_pin.sym} 700 430 0 0 {name=l48 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CN8 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=SUMN}
C {lab_pin.sym} 800 430 0 0 {name=l50 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CN9 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l51 lab=SUMN}
C {lab_pin.sym} 900 430 0 0 {name=l52 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CN10 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l53 lab=SUMN}
C {lab_pin.sym} 1000 430 0 0 {name=l54 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CN11 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l55 lab=SUMN}
C {lab_pin.sym} 1100 430 0 0 {name=l56 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CN12 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l57 lab=SUMN}
C {lab_pin.sym} 1200 430 0 0 {name=l58 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CN13 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l59 lab=SUMN}
C {lab_pin.sym} 1300 430 0 0 {name=l60 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CN14 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l61 lab=SUMN}
C {lab_pin.sym} 1400 430 0 0 {name=l62 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CN15 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l63 lab=SUMN}
C {lab_pin.sym} 1500 430 0 0 {name=l64 lab=BPN}
