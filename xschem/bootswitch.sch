v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -700 -340 0 0 {name=p4 lab=OUT}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=EN}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=EN_B}
T {Switch} -100 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Mswitch l=0.6u w=150u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 20 -330 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=OUT}
T {150u for 25 ohm at ss_125 and 1.2 V, 0.6u since Vgs reaches 3.3 V at ff_m40} 40 -340 0 0 0.2 0.2 {}
T {Boost capacitor and its charge path} -100 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cboost model=cap_cmim w=30e-6 l=30e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=bottom}
T {6.8 pF, 15x the 0.45 pF switch gate at tt and 13x at bcs} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=Mcharge l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 520 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l9 lab=top}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=top}
T {16u tops up the boost cap in hold with its gate on mid (about 1 V), its well rides on top} 540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=Mground l=0.6u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=release}
C {lab_pin.sym} 1020 -30 0 0 {name=l12 lab=bottom}
C {lab_pin.sym} 1020 0 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1020 30 0 0 {name=l14 lab=VSS}
T {32u holds the bottom plate at VSS with only VDD - Vth on its gate} 1040 -40 0 0 0.2 0.2 {}
T {Boost capacitor onto the gate in track} -100 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mtop l=0.5u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=drive}
C {lab_pin.sym} 20 270 0 0 {name=l16 lab=top}
C {lab_pin.sym} 20 300 0 0 {name=l17 lab=top}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=mid}
T {32u like Mtop_cascode in series with it: gate at 90 % 2.2 ns after EN at ss_125} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=Mtop_cascode l=0.5u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l19 lab=bottom}
C {lab_pin.sym} 520 270 0 0 {name=l20 lab=mid}
C {lab_pin.sym} 520 300 0 0 {name=l21 lab=top}
C {lab_pin.sym} 520 330 0 0 {name=l22 lab=gate}
T {gate on the bottom plate keeps mid a |Vtp| above it in hold} 540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=Mbottom l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 1020 270 0 0 {name=l24 lab=IN}
C {lab_pin.sym} 1020 300 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1020 330 0 0 {name=l26 lab=bottom}
T {16u lifts the bottom plate to the input during turn-on} 1040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=Mtie l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l27 lab=mid}
C {lab_pin.sym} 1520 270 0 0 {name=l28 lab=top}
C {lab_pin.sym} 1520 300 0 0 {name=l29 lab=top}
C {lab_pin.sym} 1520 330 0 0 {name=l30 lab=drive}
T {weak, holds drive between top and VDD in hold} 1540 260 0 0 0.2 0.2 {}
T {Mtop gate drive} -100 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mdrive_p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 20 570 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l34 lab=drive}
T {2u turns Mtop off when EN falls} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=Mdrive_cascode l=0.6u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 520 570 0 0 {name=l36 lab=drive}
C {lab_pin.sym} 520 600 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 520 630 0 0 {name=l38 lab=dmid}
T {12u, keeps the two below it under VDD - Vth} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=Mdrive_en l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 1020 570 0 0 {name=l40 lab=dmid}
C {lab_pin.sym} 1020 600 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 630 0 0 {name=l42 lab=dlow}
T {2u lets go of drive when EN falls, small for the load on EN} 1040 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=Mdrive_n l=0.6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 1520 570 0 0 {name=l44 lab=dlow}
C {lab_pin.sym} 1520 600 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 630 0 0 {name=l46 lab=bottom}
T {16u, gate on the switch gate: Mtop waits for the precharge} 1540 560 0 0 0.2 0.2 {}
T {Gate precharge and discharge} -100 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mprecharge l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 20 870 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l50 lab=clamp}
T {8u lifts the switch gate to VDD - Vth from VDD, small for the load on EN} 40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=Mprotect l=0.6u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 520 870 0 0 {name=l52 lab=gate}
C {lab_pin.sym} 520 900 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 520 930 0 0 {name=l54 lab=clamp}
T {32u with its gate at VDD keeps Mdischarge under VDD while the switch gate sits at VDD + IN} 540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=Mdischarge l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l55 lab=EN_B}
C {lab_pin.sym} 1020 870 0 0 {name=l56 lab=clamp}
C {lab_pin.sym} 1020 900 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 930 0 0 {name=l58 lab=VSS}
T {10u, switch gate below 0.5 V 0.79 ns after EN falls at ss_125} 1040 860 0 0 0.2 0.2 {}
T {Bottom-plate release} -100 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=Mrelease_up l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l59 lab=EN_B}
C {lab_pin.sym} 20 1170 0 0 {name=l60 lab=EN_B}
C {lab_pin.sym} 20 1200 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 20 1230 0 0 {name=l62 lab=release}
T {2u diode from EN_B, so release rests at EN_B - Vth in hold} 40 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1200 0 0 {name=Mrelease_down l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l63 lab=clamp}
C {lab_pin.sym} 520 1170 0 0 {name=l64 lab=release}
C {lab_pin.sym} 520 1200 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 520 1230 0 0 {name=l66 lab=VSS}
T {8u lets go of the bottom plate soon after the gate comes up} 540 1160 0 0 0.2 0.2 {}
T {Turn-on order. EN raises clamp and the switch gate through Mprecharge, and
Mdrive_n only then pulls drive down, so Mbottom already holds the bottom plate at IN
when Mtop connects the boost cap, and the bottom plate never falls below VSS.
EN_B must fall at least 0.02 ns after EN rises (phase_gen gives about 0.04 ns at
ff_m40). With no lag, Mdischarge's turn-off kicks clamp and the gate 10 mV below VSS.} -100 1340 0 0 0.2 0.2 {}
T {In hold, drive, dmid, mid and release rest away from the opposite rail (at top,
VDD - Vth, about 1 V and EN_B - Vth), so no edge of EN or EN_B puts more than VDD
across a device. The gate and clamp rest at VSS with VDD across Mprotect, and the
input still pulls them about 0.3 mV below VSS through the switch overlap in hold.} -100 1480 0 0 0.2 0.2 {}
