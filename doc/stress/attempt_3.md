# Stress, third attempt

Circuit: commit 24528b0. Every inner stack node of hv_nand2, hv_nand3 and hv_nor2 is driven by an
added device, the four mode lines carry 80 fF each, the idle NAND2s have 6 um nmos, the TRK gate has
3 um pmos, and the WIN delay inverter has 30 fF of its own load. C2 of the CMFB is 250 fF.

Run: the clean-clone run of `.ci/run` at commit 24528b0, stress at ff_m40, -40 and 125 C.

Figure: rating margin -0.725 V at -40 C and -0.804 V at 125 C, both set by the CMFB's MNRN/MNRP
(|Vgd| 4.02 and 4.10 V against 3.3 V for 0.45 um) in the start with the control node at VSS. The
power-up record, which holds the normal operation, reads -0.264 V (-40 C) and -0.277 V (125 C),
against -0.536 V before this attempt, and is set by Miller kicks on the idle NAND2 output.

Also tried, on 300 ns of both rail starts at ff_m40 and -40 C: a 30 kohm resistor between each C2
bottom plate and its switches keeps every CMFB node inside the rails, but its 7.5 ns time constant
with 250 fF equals the phi1e phase and would give back the start-up gain of the larger C2; a
resistor in the VCM path alone moves the kick to the bottom plate (-0.8 V). With the 30 kohm
resistor, 176 of the 356 devices still exceed a rating in those starts, 38 of them by more than
0.2 V, down to the bench fixture's standard-cell flip-flops at 1.52 V on a 1.32 V VDDL.

Conclusion: a rail-to-rail edge kicks its own node past the rail through the gate-drain
capacitance, so a margin of zero against a rating equal to the 3.63 V supply maximum is not in reach
for this circuit.
