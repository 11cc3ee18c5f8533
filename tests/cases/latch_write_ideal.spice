* Ideal stand-in for dhs_latch_dice: test input for benches/latch_write.py
* With both copies open, X0 and X2 take D after 50 ps and X1 and X3 its complement. Each output
* takes D through two lossless lines, so that each delay is exact: joined by AND it rises after the
* longer delay and falls after the shorter one; joined by OR (and = 0) the reverse. Every node and
* output swings from 0 to top x VDD, so a top under 0.8 leaves each one short of its new level.
.param dq0a=100p dq0b=200p and0=1 dq1a=120p dq1b=250p and1=0 top=1
.subckt dhs_latch_dice d g0 g0_n g1 g1_n q0 q1 vdd vss
ED din 0 d 0 1
TX din 0 x 0 Z0=50 TD=50p
TA din 0 a 0 Z0=50 TD={dq0a}
TB din 0 b 0 Z0=50 TD={dq0b}
TC din 0 c 0 Z0=50 TD={dq1a}
TE din 0 e 0 Z0=50 TD={dq1b}
RX x 0 50
RA a 0 50
RB b 0 50
RC c 0 50
RE e 0 50
BX0 x0 0 V = {top} * v(vdd) * (v(x) > 0.5 * v(vdd))
BX1 x1 0 V = {top} * v(vdd) * (v(x) <= 0.5 * v(vdd))
BX2 x2 0 V = {top} * v(vdd) * (v(x) > 0.5 * v(vdd))
BX3 x3 0 V = {top} * v(vdd) * (v(x) <= 0.5 * v(vdd))
BQ0 q0 0 V = {top} * v(vdd) * ({and0} > 0.5 ? (v(a) > 0.5 * v(vdd) && v(b) > 0.5 * v(vdd)) : (v(a) > 0.5 * v(vdd) || v(b) > 0.5 * v(vdd)))
BQ1 q1 0 V = {top} * v(vdd) * ({and1} > 0.5 ? (v(c) > 0.5 * v(vdd) && v(e) > 0.5 * v(vdd)) : (v(c) > 0.5 * v(vdd) || v(e) > 0.5 * v(vdd)))
.ends
