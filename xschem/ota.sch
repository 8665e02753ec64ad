v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -660 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -640 0 0 {name=p4 lab=INN}
C {opin.sym} -700 -620 0 0 {name=p5 lab=OUTP}
C {opin.sym} -700 -600 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -700 -580 0 0 {name=p7 lab=VBP}
C {ipin.sym} -700 -560 0 0 {name=p8 lab=VBPC}
C {ipin.sym} -700 -540 0 0 {name=p9 lab=VBNC}
C {ipin.sym} -700 -520 0 0 {name=p10 lab=VBN}
C {ipin.sym} -700 -500 0 0 {name=p11 lab=CMC}
T {folded cascode, PMOS input} -700 -800 0 0 0.4 0.4 {}
T {Fingers are 3.2u (tail, loads), 9.6u (pair), 6.8u (sinks), 5.76u and 5.6u (cascodes). Each bias device is one of these fingers.} -700 -760 0 0 0.2 0.2 {}
T {No wire loads: benches of the drawn block take them from its extraction.} -700 -740 0 0 0.2 0.2 {}

T {tail} -100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MTAIL l=1u w=64u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {200 uA slews 0.8 V in 8 ns. vdsat 0.3 V still leaves 0.6 V of headroom at ss_m40} 40 -560 0 0 0.2 0.2 {}

T {input pair} -100 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -250 0 0 {name=MINP l=0.7u w=115.2u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -220 -250 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -180 -220 0 0 {name=l7 lab=foldn}
C {lab_pin.sym} -180 -250 0 0 {name=l8 lab=tail}
T {L 0.7u, because the 3 nm length mismatch at 0.5u gave 1.6 mV of offset by itself} -160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MINN l=0.7u w=115.2u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 -250 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 -220 0 0 {name=l11 lab=foldp}
C {lab_pin.sym} 220 -250 0 0 {name=l12 lab=tail}
T {same as MINP, own draw} 240 -310 0 0 0.2 0.2 {}

T {sinks, half on VBN and half on CMC} -100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MSINKP l=3u w=68u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 0 {name=l13 lab=foldp}
C {lab_pin.sym} -420 100 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} -380 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -380 100 0 0 {name=l16 lab=VSS}
T {100 uA at vdsat 0.27 V: low gm for noise, and the fold node stays low enough for OUT at 0.8 V} -360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MCMFBP l=3u w=68u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l17 lab=foldp}
C {lab_pin.sym} -120 100 0 0 {name=l18 lab=CMC}
C {lab_pin.sym} -80 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -80 100 0 0 {name=l20 lab=VSS}
T {equal to MSINKP, so VCMREF sits near VBN} -60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MSINKN l=3u w=68u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l21 lab=foldn}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 220 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=VSS}
T {same as MSINKP} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MCMFBN l=3u w=68u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l25 lab=foldn}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=CMC}
C {lab_pin.sym} 520 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l28 lab=VSS}
T {same as MSINKP} 540 40 0 0 0.2 0.2 {}

T {nmos cascodes} -100 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 350 0 0 {name=MCASNP l=0.8u w=57.6u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 320 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} -220 350 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} -180 380 0 0 {name=l31 lab=foldp}
C {lab_pin.sym} -180 350 0 0 {name=l32 lab=VSS}
T {L 0.8u for gain, vdsat 0.18 V} -160 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 350 0 0 {name=MCASNN l=0.8u w=57.6u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 180 350 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 220 380 0 0 {name=l35 lab=foldn}
C {lab_pin.sym} 220 350 0 0 {name=l36 lab=VSS}
T {same as MCASNP} 240 290 0 0 0.2 0.2 {}

T {pmos loads and cascodes} 700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -500 0 0 {name=MLOADP l=1u w=32u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 680 -500 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 720 -470 0 0 {name=l39 lab=loadp}
C {lab_pin.sym} 720 -500 0 0 {name=l40 lab=VDD}
T {half the tail, same finger and L, at vdsat 0.31 V for low gm} 740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=MLOADN l=1u w=32u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1080 -500 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1120 -470 0 0 {name=l43 lab=loadn}
C {lab_pin.sym} 1120 -500 0 0 {name=l44 lab=VDD}
T {same as MLOADP} 1140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MCASPP l=0.5u w=56u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l45 lab=loadp}
C {lab_pin.sym} 680 -300 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 720 -270 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 720 -300 0 0 {name=l48 lab=VDD}
T {vdsat 0.2 V, OUT reaches 1.6 V with 0.45 V to spare at ss_125} 740 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MCASPN l=0.5u w=56u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l49 lab=loadn}
C {lab_pin.sym} 1080 -300 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 1120 -270 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 1120 -300 0 0 {name=l52 lab=VDD}
T {same as MCASPP} 1140 -360 0 0 0.2 0.2 {}
