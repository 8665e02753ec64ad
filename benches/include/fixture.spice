* bench fixture: references, bias current, clock and loads
* The deck supplies vdd, vddl (the IP's logic supply) and vddlb (the bench logic).

* KLU, because the default sparse solver meets NaN in the first operating point of the whole circuit
.options klu

* references through 10 ohm
vrefp refp_src 0 1.6
vrefn refn_src 0 0.8
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10

* 10 uA into IBIAS, 100 Mohm source
iib 0 ibias dc 10u
rib 0 ibias 100meg

* 50 MHz clock, rising at 10 ns + k 20 ns
vclk clk_src 0 pulse(0 {vddl} 9.95n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk_drv 50
xclkbuf clk clk_drv vddlb 0 sg13g2_buf_4

* 1 pF a side
xloadp outp 0 cap_cmim w=25.8u l=25.8u
xloadn outn 0 cap_cmim w=25.8u l=25.8u
