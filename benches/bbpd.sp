BBPD flip point
.param skew=0 history=500p
.param period=8n edge=30p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* reference through an rppd source impedance and the kit buffer
VREF refsrc 0 PULSE(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
XRREF refsrc refin vss rppd w=0.5u l=1u b=0
XBUF clk refin vdd vss sg13g2_buf_4

* wire loads of 50 um (CLK) and 100 um (DIV, DIVB) of estimated route
CCLK clk 0 12f

* divider outputs from kit inverters
* The first DIV edge sets the previous decision (late for a positive history), the second is the one tested.
VDIV divsrc 0 PWL(0 {vdd} {1n+history} {vdd} {1n+history+edge} 0 {1n+period/2} 0 {1n+period/2+edge} {vdd}
+ {1n+period+skew} {vdd} {1n+period+skew+edge} 0)
VDIVB divbsrc 0 PWL(0 0 {1n+history} 0 {1n+history+edge} {vdd} {1n+period/2} {vdd} {1n+period/2+edge} 0
+ {1n+period+skew} 0 {1n+period+skew+edge} {vdd})
XINVP div divsrc vdd vss sg13g2_inv_2
XINVN divb divbsrc vdd vss sg13g2_inv_2

CDIV div 0 22f
CDIVB divb 0 22f

* detector
XDUT vdd vss clk div divb outp outn strongarm
COUTP outp 0 2f
COUTN outn 0 2f

* retiming flop on the falling reference edge
* Clocking on the falling edge gives the decision half a cycle of setup and hold, so the
* logic reads it at the next rising edge, one reference cycle after the sampling edge.
XINVC clkb clk vdd vss sg13g2_inv_1
XFLOP q qb clkb outp vdd vdd vss sg13g2_dfrbp_1
CQ q 0 4f

.option method=trap reltol=1e-4
.control
set step = 10p
set worst = 0
set retimed = 1
set lo = -100e-12
set hi = 100e-12
set steps = 11

* bisect after each previous decision
* Vectors die with their plot at every tran, so the search keeps its state in variables.
* The flop is read after the falling edge, as the logic sees it, so a slow decision near the
* flip point still counts. The second search starts from a 10 ps bracket around the first flip point.
foreach before 0 1
  if $before = 0
    alterparam history = 500p
  else
    alterparam history = -500p
  end
  set low = $lo
  set high = $hi
  let count = 0
  set count = 0
  while $count < $steps
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam skew = $mid
    reset
    tran $step 13.5n
    meas tran held find v(q) at=12.9n
    meas tran decision find v(q) at=13.5n
    meas tran supply find v(vdd) at=0.5n
    let half = supply / 2
    meas tran tclk when v(clk)=$&half rise=2
    meas tran tdiv when v(div)=$&half rise=2
    let pins = tdiv - tclk - $mid
    set pins = "$&pins"

    * Q must hold the previous decision until the falling edge
    if (held gt half) ne $before
      set retimed = 0
    end
    if decision gt half
      set lo = $mid
    else
      set hi = $mid
    end
    let next = $count + 1
    set count = "$&next"
  end

  * reject a flip point at the end of the bracket
  let inside = ($lo - $low gt 1e-14) & ($high - $hi gt 1e-14)
  if inside = 0
    echo "error: no flip point inside the search bracket"
    quit 1
  end

  * refer the flip point to the pins
  let offset = (($lo + $hi) / 2 + $pins) * 1e12
  echo "flip_ps = $&offset"
  if abs(offset) gt $worst
    let worst = abs(offset)
    set worst = "$&worst"
  end
  let lo = ($lo + $hi) / 2 - 5e-12
  let hi = lo + 10e-12
  set lo = "$&lo"
  set hi = "$&hi"
  set steps = 7
end
echo "static_error_ps = $worst"
echo "retimed = $retimed"
.endc
.end
