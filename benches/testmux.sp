testmux bench: on-resistance, off leakage and off capacitance
* =============================================================================
* testmux.sp    test mux on-resistance, leakage and capacitance
* =============================================================================
.include ../spice/testmux.spice

* -----------------------------------------------------------------------------
* Supply, controls and sides
* -----------------------------------------------------------------------------
vsup  vdda  0     {vdd}
vptm  ptms  0     dc {vdd}
rptm  ptms  ptm   50
vptmb ptmbs 0     dc 0
rptmb ptmbs ptmb  50

* Each side is driven through 50 Ohm, so the switch resistance is read from
* the node voltages on both sides of the gate.
vop   ops   0     dc 1.205 ac 0
rsp   ops   outp  50
vat   ats   0     dc 1.195
rsa   ats   atp   50
von   ons   0     dc 1.2
rsn   ons   outn  50
cat   atp   0     10p                                      $ tester pin
can   atn   0     10p

xdut  vdda  0     outp  outn  atp   atn   ptm   ptmb  testmux

.control
save all
op
let vtop = v(vdda)
set vtopval = "$&vtop"

* -----------------------------------------------------------------------------
* On-resistance over the output range
* -----------------------------------------------------------------------------
set rmax = 0
foreach level 0.75 1.2 1.65
  let vhigh = $level + 0.005
  let vlow = $level - 0.005
  alter vop dc=$&vhigh
  alter vat dc=$&vlow
  op
  let rsw = (v(outp) - v(atp))/abs(i(vop))
  echo ron at $level V: $&rsw Ohm
  if rsw gt $rmax
    set rmax = "$&rsw"
  end
end
let ron_max_ohm = $rmax
print ron_max_ohm

* -----------------------------------------------------------------------------
* Off leakage, pin at both rails
* -----------------------------------------------------------------------------
alter vptm dc=0
alter vptmb dc=$vtopval
alter vop dc=1.2
alter vat dc=0
op
let ileak0 = abs(i(vop))
set leak0 = "$&ileak0"
alter vat dc=$vtopval
op
let ileak1 = abs(i(vop))
let off_leak_na = 1e9*$leak0
if ileak1 gt $leak0
  let off_leak_na = 1e9*ileak1
end
print off_leak_na

* -----------------------------------------------------------------------------
* Off capacitance at outp
* -----------------------------------------------------------------------------
alter vat dc=1.2
alter vop ac=1
ac lin 1 1meg 1meg
let cin_off_ff = 1e15*imag(-i(vop))/(2*pi*1e6)
print cin_off_ff
.endc
.end
