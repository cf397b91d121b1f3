# Detector and bias design notes

## The latch sampled late
The StrongARM decided about 58 ps after the CLK crossing at tt, which is a 58 ps static error.
DIV and DIVB now pass through two inverters inside the cell, sized to put the flip point near
zero skew at the pins. The 20-sample mismatch run gives a worst case of 4.40 ps at tt
(`signoff sim` of the bbpd deck with 20 samples).

## The latch stopped half decided
The inputs keep moving after the decision, which starved the winning side, so OA and OB stopped
at about 0.52 V and 0.9 V and the SR latch kept its previous state. A weak cross-coupled pair to
the tail lets the latch finish.

## The previous decision leaked into the next
The SR latch loaded OA and OB directly. Inverters now buffer them.

## The bench read the decision too early
At ss the bench read OUTP 0.6 ns after the edge, so slow decisions near the flip point looked like
2.9 ps of hysteresis. The bench reads the retiming flop after the falling edge instead.

## ngspice control language
Vectors are dropped at every `tran`, `!=` is always false inside `if`, and `>` inside `let` is an
output redirect. The search keeps its state in variables and uses `ne` and `gt`.

## Load on the detector's clock
The static error moves by about 0.18 ps per fF on CLK, so the reference buffer that feeds the
detector and the retiming flop drives nothing else. A second kit buffer clocks the state latches
and the logic.
