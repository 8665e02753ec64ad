* bench strobe: WIN from a kit flip-flop clocked by CLK, pattern win_d from the deck
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vddl})
xwin win win_n clk win_d rst_n vddlb 0 sg13g2_dfrbp_1
