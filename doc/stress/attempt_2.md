# Stress, second attempt

Circuit: commit 5de8994. The WIN delay is a poly RC in place of the long-channel inverters, the
level-shifter cascodes are 0.6 um long, and the bootswitch turns on in sequence (Mprecharge first,
a cascoded drive pull-down, a cascode on Mtop). The stress bench also steps MODE through all four
values and adds the starts with the CMFB control at VSS and at VDD.

Run: the clean-clone run of `.ci/run` at commit 5de8994, stress at ff_m40 and -40 C (the 125 C run
was stopped); an earlier `signoff sim signoff/gushold.toml stress --corner ff_m40 --at temp=-40`
before the bootswitch repair read -0.76 V.

Figure: rating margin -0.65 V at -40 C.

Worst devices: in the rail starts the C2 top plates are kicked about 0.4 V below VSS and the bottom
plates about 0.3 V above VDD, which puts 3.9 to 4.1 V across the 0.45 um nmos of the CMFB and of
sample_switches; in normal operation the inner nodes of phase_gen's series stacks float at a rail
and are kicked past it, up to 4.17 V |Vds|.
