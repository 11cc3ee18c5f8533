* clkdrv: dhs_clkdrv_sp driving eight dhs_dffr_dice

* Supplies: the driver apart from its load, so that its own charge is read alone
VDRV vdrv 0 {vdd}
VFLOP vflop 0 {vdd}

* Clock: 50 ps ramps, 5 ns period; both enables settle the C-elements low, then rise while CLK is low
VCLK clk 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
VEN en 0 PWL(0 0 0.3n 0 0.35n {vdd})

XD clk en en ck0 ck0_n ck1 ck1_n g0 g0_n g1 g1_n vdrv 0 dhs_clkdrv_sp

* Track on each phase net
CT0 ck0 0 10f
CT1 ck0_n 0 10f
CT2 ck1 0 10f
CT3 ck1_n 0 10f

* Eight flops writing 1 then 0, each Q loaded with 10 fF
VD d 0 PULSE(0 {vdd} 3n 50p 50p 4.95n 10n)
XF0 d ck0 ck0_n ck1 ck1_n vflop vflop q0 vflop 0 dhs_dffr_dice
XF1 d ck0 ck0_n ck1 ck1_n vflop vflop q1 vflop 0 dhs_dffr_dice
XF2 d ck0 ck0_n ck1 ck1_n vflop vflop q2 vflop 0 dhs_dffr_dice
XF3 d ck0 ck0_n ck1 ck1_n vflop vflop q3 vflop 0 dhs_dffr_dice
XF4 d ck0 ck0_n ck1 ck1_n vflop vflop q4 vflop 0 dhs_dffr_dice
XF5 d ck0 ck0_n ck1 ck1_n vflop vflop q5 vflop 0 dhs_dffr_dice
XF6 d ck0 ck0_n ck1 ck1_n vflop vflop q6 vflop 0 dhs_dffr_dice
XF7 d ck0 ck0_n ck1 ck1_n vflop vflop q7 vflop 0 dhs_dffr_dice
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f

.control
tran 2p 11n 0 2p
let idrv = -i(vdrv)
set wr_singlescale
set wr_vecnames
wrdata clkdrv.txt v(clk) v(ck0) v(ck0_n) v(ck1) v(ck1_n) idrv v(q0)
.endc
.end
