* clkdrv ideal phases: each phase delayed by a known time through its own line
.param vdd=1.2 dck0=1p dckn0=25p dck1=1p dckn1=27p

VCLK clk 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)

* Copy phases 300 ps after CLK, 80 ps ramps, each through a matched delay line
VA0 a0 0 PULSE(0 {vdd} 1.3n 80p 80p 2.42n 5n)
VB0 b0 0 PULSE({vdd} 0 1.3n 80p 80p 2.42n 5n)
VA1 a1 0 PULSE(0 {vdd} 1.3n 80p 80p 2.42n 5n)
VB1 b1 0 PULSE({vdd} 0 1.3n 80p 80p 2.42n 5n)
T0 a0 0 ck0 0 Z0=50 TD={dck0}
T1 b0 0 ck0_n 0 Z0=50 TD={dckn0}
T2 a1 0 ck1 0 Z0=50 TD={dck1}
T3 b1 0 ck1_n 0 Z0=50 TD={dckn1}
R0 ck0 0 50
R1 ck0_n 0 50
R2 ck1 0 50
R3 ck1_n 0 50

* Driver supply: 1 mA for 100 ps after each rising CLK edge, 0.5 mA after each falling one
VDRV vdrv 0 {vdd}
IR vdrv 0 PULSE(0 1m 1.2n 1p 1p 99p 5n)
IF vdrv 0 PULSE(0 0.5m 3.7n 1p 1p 99p 5n)

.control
tran 2p 11n 0 2p
let idrv = -i(vdrv)
set wr_singlescale
set wr_vecnames
wrdata clkdrv.txt v(clk) v(ck0) v(ck0_n) v(ck1) v(ck1_n) idrv
.endc
.end
