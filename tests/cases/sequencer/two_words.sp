* madpas_dac2c inputs for two 3-bit words at fa = 20 MHz, edge 0.1 ns, level {vdd}
* word 1: bits 1 0 1 (LSB first), t +1 -1 -1
* word 2: bits 0 1 1 (LSB first), t -1 +1 -1
vclk clk 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd}
+ 50.1n 0 75n 0 75.1n {vdd} 100n {vdd}
+ 100.1n 0 125n 0 125.1n {vdd} 150n {vdd}
+ 150.1n 0 175n 0 175.1n {vdd} 200n {vdd}
+ 200.1n 0 225n 0 225.1n {vdd} 250n {vdd}
+ 250.1n 0 275n 0 275.1n {vdd} 300n {vdd}
+ 300.1n 0 325n 0 325.1n {vdd} 350n {vdd}
+ 350.1n 0 375n 0 375.1n {vdd} 400n {vdd})
vrst rst 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 200n 0
+ 200.1n {vdd} 250n {vdd} 250.1n 0 400n 0)
vd d 0 pwl(0 0 50n 0 50.1n {vdd} 100n {vdd}
+ 100.1n 0 150n 0 150.1n {vdd} 200n {vdd}
+ 200.1n 0 300n 0 300.1n {vdd} 400n {vdd})
vswap swap 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd}
+ 200.1n 0 250n 0 250.1n {vdd} 300n {vdd}
+ 300.1n 0 350n 0 350.1n {vdd} 400n {vdd})
