* portlase on the test board, every loop closed
xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done portlase
