# Stress, first attempt

Circuit: the first build, commit 7399b3b.

Run: `signoff run signoff/gushold.toml`, stress row at ff_m40, -40 and 125 C.

Figure: rating margin -1.05 V at both temperatures.

Worst devices: the long-channel delay inverters of phase_gen on TRK and WIN, kicked about 1 V past
the rails through their gate-drain capacitance; the 0.45 um level-shifter cascodes with |Vgd| 3.63 V
while VDDL is still 0; the bootswitch's Mdrive_n, Mground and Mrelease_p at 3.80 V for 0.3 to 0.6 ns
at each turn-on.
