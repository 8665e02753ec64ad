v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -680 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -660 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -700 -640 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -700 -620 0 0 {name=p5 lab=CMC}
C {iopin.sym} -700 -600 0 0 {name=p6 lab=VCM}
C {iopin.sym} -700 -580 0 0 {name=p7 lab=VCMREF}
C {ipin.sym} -700 -560 0 0 {name=p8 lab=PHI1E}
C {ipin.sym} -700 -540 0 0 {name=p9 lab=PHI1E_B}
C {ipin.sym} -700 -520 0 0 {name=p10 lab=PHI2}
C {ipin.sym} -700 -500 0 0 {name=p11 lab=PHI2_B}
T {switched-capacitor CMFB} -700 -800 0 0 0.4 0.4 {}
T {C2 holds VCM - VCMREF from PHI2 and shares it with C1 in PHI1E, so C1 converges to the same voltage and OUT settles where CMC = VCMREF.} -700 -760 0 0 0.2 0.2 {}

T {sense} -100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=C1P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=CMC}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=OUTP}
T {250 fF, top plate on CMC} 20 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=C1N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -530 0 0 {name=l3 lab=CMC}
C {lab_pin.sym} 200 -470 0 0 {name=l4 lab=OUTN}
T {same as C1P} 220 -550 0 0 0.2 0.2 {}

T {refresh, P side} -100 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=C2P model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l5 lab=c2p_top}
C {lab_pin.sym} 0 -220 0 0 {name=l6 lab=c2p_bottom}
T {as C1: half the error removed a capture. From a rail start CMC also drives the OTA sinks, and 100 fF left the outputs at a rail for 1.6 us at ff_m40} 20 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=MNOP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 180 -250 0 0 {name=l8 lab=PHI1E}
C {lab_pin.sym} 220 -220 0 0 {name=l9 lab=c2p_bottom}
C {lab_pin.sym} 220 -250 0 0 {name=l10 lab=VSS}
T {minimum width, still fast against a phase with 250 fF} 240 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -250 0 0 {name=MPOP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 380 -250 0 0 {name=l12 lab=PHI1E_B}
C {lab_pin.sym} 420 -220 0 0 {name=l13 lab=c2p_bottom}
C {lab_pin.sym} 420 -250 0 0 {name=l14 lab=VDD}
T {twice the nmos width} 440 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -250 0 0 {name=MNCP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l15 lab=CMC}
C {lab_pin.sym} 580 -250 0 0 {name=l16 lab=PHI1E}
C {lab_pin.sym} 620 -220 0 0 {name=l17 lab=c2p_top}
C {lab_pin.sym} 620 -250 0 0 {name=l18 lab=VSS}
T {nmos alone: CMC sits near 1 V, and no n-well leaks onto it} 640 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=MNVP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 180 -50 0 0 {name=l24 lab=PHI2}
C {lab_pin.sym} 220 -20 0 0 {name=l25 lab=c2p_bottom}
C {lab_pin.sym} 220 -50 0 0 {name=l26 lab=VSS}
T {same as MNOP} 240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -50 0 0 {name=MPVP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 380 -50 0 0 {name=l28 lab=PHI2_B}
C {lab_pin.sym} 420 -20 0 0 {name=l29 lab=c2p_bottom}
C {lab_pin.sym} 420 -50 0 0 {name=l30 lab=VDD}
T {same as MPOP} 440 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -50 0 0 {name=MNRP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l31 lab=VCMREF}
C {lab_pin.sym} 580 -50 0 0 {name=l32 lab=PHI2}
C {lab_pin.sym} 620 -20 0 0 {name=l33 lab=c2p_top}
C {lab_pin.sym} 620 -50 0 0 {name=l34 lab=VSS}
T {same as MNOP} 640 -100 0 0 0.2 0.2 {}

T {refresh, N side} -100 150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C2N model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l39 lab=c2n_top}
C {lab_pin.sym} 0 280 0 0 {name=l40 lab=c2n_bottom}
T {same as C2P} 20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=MNON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 180 250 0 0 {name=l42 lab=PHI1E}
C {lab_pin.sym} 220 280 0 0 {name=l43 lab=c2n_bottom}
C {lab_pin.sym} 220 250 0 0 {name=l44 lab=VSS}
T {same as MNOP} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 250 0 0 {name=MPON l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 380 250 0 0 {name=l46 lab=PHI1E_B}
C {lab_pin.sym} 420 280 0 0 {name=l47 lab=c2n_bottom}
C {lab_pin.sym} 420 250 0 0 {name=l48 lab=VDD}
T {same as MPOP} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNCN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l49 lab=CMC}
C {lab_pin.sym} 580 250 0 0 {name=l50 lab=PHI1E}
C {lab_pin.sym} 620 280 0 0 {name=l51 lab=c2n_top}
C {lab_pin.sym} 620 250 0 0 {name=l52 lab=VSS}
T {same as MNOP} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 450 0 0 {name=MNVN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l57 lab=VCM}
C {lab_pin.sym} 180 450 0 0 {name=l58 lab=PHI2}
C {lab_pin.sym} 220 480 0 0 {name=l59 lab=c2n_bottom}
C {lab_pin.sym} 220 450 0 0 {name=l60 lab=VSS}
T {same as MNOP} 240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 450 0 0 {name=MPVN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 380 450 0 0 {name=l62 lab=PHI2_B}
C {lab_pin.sym} 420 480 0 0 {name=l63 lab=c2n_bottom}
C {lab_pin.sym} 420 450 0 0 {name=l64 lab=VDD}
T {same as MPOP} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MNRN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l65 lab=VCMREF}
C {lab_pin.sym} 580 450 0 0 {name=l66 lab=PHI2}
C {lab_pin.sym} 620 480 0 0 {name=l67 lab=c2n_top}
C {lab_pin.sym} 620 450 0 0 {name=l68 lab=VSS}
T {same as MNOP} 640 400 0 0 0.2 0.2 {}

T {injection dummies} 1500 -350 0 0 0.3 0.3 {}
T {Devices with drain and source on the C2 top plate, clocked in antiphase, take back the channel charge that MNRP and MNRN leave there as they open. With 100 fF for C2 the settled output common mode at tt lay 6.3 mV above VCM without them, 0.4 mV above with 0.15 um and 4.3 mV below with 0.25 um. With 250 fF it lies 0.4 to 4.8 mV above VCM on the layout, and 0.25 um dummies lower the schematic figure at ff_m40 only from 7.7 to 5.2 mV.} 1500 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -200 0 0 {name=MDRP l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 0 {name=l905 lab=c2p_top}
C {lab_pin.sym} 1880 -200 0 0 {name=l906 lab=PHI2_B}
C {lab_pin.sym} 1920 -170 0 0 {name=l907 lab=c2p_top}
C {lab_pin.sym} 1920 -200 0 0 {name=l908 lab=VSS}
T {kit minimum width, about a third of MNRP} 1940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 100 0 0 {name=MDRN l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l913 lab=c2n_top}
C {lab_pin.sym} 1880 100 0 0 {name=l914 lab=PHI2_B}
C {lab_pin.sym} 1920 130 0 0 {name=l915 lab=c2n_top}
C {lab_pin.sym} 1920 100 0 0 {name=l916 lab=VSS}
T {as MDRP} 1940 50 0 0 0.2 0.2 {}
