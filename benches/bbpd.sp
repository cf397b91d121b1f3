BBPD flip point
.param skewlate=0 skewearly=0
.param tone=4.8n ttwo=11.8n delay=82p
.param high=1.5n short=1n gap=0.5n edge=30p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reference buffers, detector and retiming flop as built
.include $ROOT/design/detector.spice

* CML divider outputs at 2 GHz through the CML load's impedance, routes 30 um
* The clock runs only around the counter's three moves. Each source in series starts or
* cancels the sine on a whole period, because the counter's switching sets the run time
* and DIV is static in between.
VCKP1 ckp ckp1 SIN({vdd-0.2} 0.2 2G 3.5n 0 0)
VCKP2 ckp1 ckp2 SIN(0 -0.2 2G 5n 0 0)
VCKP3 ckp2 ckp3 SIN(0 0.2 2G 8n 0 0)
VCKP4 ckp3 ckp4 SIN(0 -0.2 2G 9.5n 0 0)
VCKP5 ckp4 ckp5 SIN(0 0.2 2G 10.5n 0 0)
VCKP6 ckp5 0 SIN(0 -0.2 2G 12n 0 0)
VCKN1 ckn ckn1 SIN({vdd-0.2} -0.2 2G 3.5n 0 0)
VCKN2 ckn1 ckn2 SIN(0 0.2 2G 5n 0 0)
VCKN3 ckn2 ckn3 SIN(0 -0.2 2G 8n 0 0)
VCKN4 ckn3 ckn4 SIN(0 0.2 2G 9.5n 0 0)
VCKN5 ckn4 ckn5 SIN(0 -0.2 2G 10.5n 0 0)
VCKN6 ckn5 0 SIN(0 0.2 2G 12n 0 0)
XRCKP ckp d2p vss rppd w=0.5u l=1u b=0
XRCKN ckn d2n vss rppd w=0.5u l=1u b=0
CD2P d2p 0 8f
CD2N d2n 0 8f

* restart from a kit buffer
* Held from the start, released for one count, then asserted and released again, so that DIV
* rises at TONE, falls and rises again at TTWO, each time one clock after a release. DIV stays
* high from TONE until after the early-setting edge has been decided.
VRS rsrc 0 PWL(0 {vdd} 4.15n {vdd} 4.18n 0 8.6n 0 8.63n {vdd} 11.15n {vdd} 11.18n 0)
XBRS restart rsrc vdd vss sg13g2_buf_4

* divider, its own output stage driving the detector through 30 um routes, state routes 50 um
XDIV vdd vss d2p d2n restart div divb s0 s1 s2 s3 s4 s5 s6 s7 tspc_div16
CDIV div 0 8f
CDIVB divb 0 8f
CS0 s0 0 12f
CS1 s1 0 12f
CS2 s2 0 12f
CS3 s3 0 12f
CS4 s4 0 12f
CS5 s5 0 12f
CS6 s6 0 12f
CS7 s7 0 12f

* counter at state 0 and the detector's SR latch at late from the start
.ic v(xdet.pdp)=0 v(xdet.pdn)={vdd}
.ic v(xdiv.n0)=0 v(xdiv.f0y)={vdd} v(xdiv.n1)={vdd} v(xdiv.f1y)=0 v(xdiv.n2)=0 v(xdiv.f2y)={vdd}
+ v(xdiv.n3)={vdd} v(xdiv.f3y)=0 v(xdiv.n4)=0 v(xdiv.f4y)={vdd} v(xdiv.n5)={vdd} v(xdiv.f5y)=0
+ v(xdiv.n6)=0 v(xdiv.f6y)={vdd} v(xdiv.n7)={vdd} v(xdiv.f7y)=0

* reference through an rppd source impedance into the detector level
* Four edges: a late decision with DIV low, the first tested edge at TONE, an early decision
* with DIV high, and the second tested edge at TTWO. Positive skew puts DIV after CLK. Each
* tested edge follows more than 3 ns of reset, because a reset of 1 ns moved the flip point by
* about 1 ps against the 4 ns of the loop. The tested edges stay high for HIGH and the setting
* edges for SHORT, long enough for a decision and the retiming flop's setup at ss, where the
* StrongARM and its SR latch take about 0.45 ns to a full-swing decision.
VREF refsrc 0 PWL(0 0 0.2n 0 {0.2n+edge} {vdd} {0.2n+short} {vdd} {0.2n+short+edge} 0
+ {tone-skewlate-delay-edge/2} 0 {tone-skewlate-delay+edge/2} {vdd}
+ {tone-skewlate-delay+high} {vdd} {tone-skewlate-delay+high+edge} 0
+ {tone+high+gap} 0 {tone+high+gap+edge} {vdd} {tone+high+gap+short} {vdd}
+ {tone+high+gap+short+edge} 0
+ {ttwo-skewearly-delay-edge/2} 0 {ttwo-skewearly-delay+edge/2} {vdd}
+ {ttwo-skewearly-delay+high} {vdd} {ttwo-skewearly-delay+high+edge} 0)
XRREF refsrc ref vss rppd w=0.5u l=1u b=0
XRSTB rstb vdd vss sg13g2_tiehi
XDET vdd vss ref div divb rstb refl early pll_detector

.option method=trap reltol=1e-4
.control
set step = 10p
set stop = 12.9n
set worst = 0
set retimed = 1
set steps = 7

* place the tested edges on DIV
* The first run finds when DIV rises and how long the reference takes to reach the detector,
* so the searches below start with the reference edges on the DIV edges at the pins. DIV's
* time is where DIV and DIVB cross, the zero of the detector's differential input, so the
* divider's own DIV to DIVB skew is not counted as the detector's error.
tran $step $stop 0 20p
meas tran supply find v(vdd) at=0.1n
let half = supply / 2
let divin = v(div) - v(divb)
meas tran tdivone when divin=0 rise=1
meas tran tdivtwo when divin=0 rise=2
meas tran tsource when v(refsrc)=$&half rise=1
meas tran tbuffer when v(xdet.refb)=$&half rise=1
let delay = tbuffer - tsource
* each run ends just after the second decision is read, 0.35 ns after the reference falls
let stoptime = tdivtwo + 1.9e-9
set tone = "$&tdivone"
set ttwo = "$&tdivtwo"
set delay = "$&delay"
set stop = "$&stoptime"
alterparam tone = $tone
alterparam ttwo = $ttwo
alterparam delay = $delay

* bisect both orders of the previous decision together
* Vectors die with their plot at every tran, so the searches keep their state in variables.
* EARLY is the retiming flop, read after the reference's falling edge as the logic reads it,
* so a slow decision near the flip point still counts.
set lolate = -16e-12
set hilate = 16e-12
set loearly = -16e-12
set hiearly = 16e-12
let count = 0
set count = 0
while $count < $steps
  let midlate = ($lolate + $hilate) / 2
  let midearly = ($loearly + $hiearly) / 2
  set midlate = "$&midlate"
  set midearly = "$&midearly"
  alterparam skewlate = $midlate
  alterparam skewearly = $midearly
  reset
  tran $step $stop 0 20p
  meas tran supply find v(vdd) at=0.1n
  let half = supply / 2
  let heldone = $tone + 1.4e-9
  let readone = $tone + 1.85e-9
  let heldtwo = $ttwo + 1.4e-9
  let readtwo = $ttwo + 1.85e-9
  meas tran latebefore find v(early) at=$&heldone
  meas tran latedecision find v(early) at=$&readone
  meas tran earlybefore find v(early) at=$&heldtwo
  meas tran earlydecision find v(early) at=$&readtwo
  meas tran tclkone when v(xdet.refb)=$&half rise=2
  meas tran tclktwo when v(xdet.refb)=$&half rise=4
  let divin = v(div) - v(divb)
  meas tran tdivone when divin=0 rise=1
  meas tran tdivtwo when divin=0 rise=2
  let pinslate = tdivone - tclkone - $midlate
  let pinsearly = tdivtwo - tclktwo - $midearly
  set pinslate = "$&pinslate"
  set pinsearly = "$&pinsearly"

  * EARLY must hold the previous decision until the falling edge
  if latebefore gt half
    set retimed = 0
  end
  if earlybefore lt half
    set retimed = 0
  end
  if latedecision gt half
    set lolate = $midlate
  else
    set hilate = $midlate
  end
  if earlydecision gt half
    set loearly = $midearly
  else
    set hiearly = $midearly
  end
  let next = $count + 1
  set count = "$&next"
end

* reject a flip point at the end of the bracket, and refer each to the pins
foreach order 0 1
  if $order = 0
    let low = $lolate
    let high = $hilate
    let pins = $pinslate
  else
    let low = $loearly
    let high = $hiearly
    let pins = $pinsearly
  end
  let inside = (low + 16e-12 gt 1e-14) & (16e-12 - high gt 1e-14)
  if inside = 0
    echo "error: no flip point inside the search bracket"
    quit 1
  end
  let offset = ((low + high) / 2 + pins) * 1e12
  echo "flip_ps = $&offset"
  if abs(offset) gt $worst
    let worst = abs(offset)
    set worst = "$&worst"
  end
end
echo "static_error_ps = $worst"
echo "retimed = $retimed"
.endc
.end
