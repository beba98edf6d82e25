* =============================================================================
* startup.inc    supply ramp, bias with its load, and the settling figure
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, reference and load
* -----------------------------------------------------------------------------
* The dc value serves the operating point, the ramp serves the transient,
* which starts from every node at 0 V (uic).
vsup  vsrc   0     dc {vdd} pwl(0 0 10u {vdd})
rsup  vsrc   vdda  1
vcm   vcmsrc 0     1.2
rcm   vcmsrc vcm   50

xdut  vdda   0     ibias bias
vmeas ibias  load  0

* The gate rail of the summing-node switches settles with the bias, from its own divider and
* decoupling capacitor.
xrail vdda   0     vcm   rail  gaterail

* The hold amplifier is the bias line's real load. Its own cascode bias can
* rest at zero current, so its tail current is judged too. The refresh level
* drives the common-mode sinks, as in track.
xamp  vdda   0     load  vcm  vcm  outp outn ncmref ncmref holdamp
rop   outp   vcm   100k
ron   outn   vcm   100k

.control
save vdda ibias rail i(vmeas) i(vsup) xdut.st xdut.pb xdut.n1 xamp.nc xamp.tail

* -----------------------------------------------------------------------------
* Ramp from zero
* -----------------------------------------------------------------------------
tran 5n 20u 0 10n uic
let iout = i(vmeas)
let isup = -i(vsup)
let vnc = v(xamp.nc)
let vrail = v(rail)
let last = length(iout) - 1
let iend = iout[last]
let ncend = vnc[last]
let railend = vrail[last]
let iddend = isup[last]

* -----------------------------------------------------------------------------
* Conducting operating point
* -----------------------------------------------------------------------------
op
let iop = i(vmeas)
let ncop = v(xamp.nc)
let railop = v(rail)
let iddop = -i(vsup)
let ibias_ua = iop*1e6
let idd_op_ua = iddop*1e6
* The window spans the corners, 7.29 uA (ss_cold) to 13.66 uA (ff_hot), widened at each end by
* six mismatch sigmas (1 %, the 95 % upper bound from five samples at typ), so a bias that
* starts is never judged dead. A dead core draws a few nA, far below the window.
let iop_lo = 6.8e-6
let iop_hi = 14.5e-6
set iopval = "$&iop"
set ncval = "$&ncop"
set railval = "$&railop"
let rail_v = railop
print ibias_ua idd_op_ua rail_v

* -----------------------------------------------------------------------------
* Settling against the operating point
* -----------------------------------------------------------------------------
setplot tran1
let idd_ua = iddend*1e6
print idd_ua
let err = abs(iout/$iopval - 1)
let errnc = abs(vnc/$ncval - 1)
let errall = err
let errrail = abs(vrail/$railval - 1)
let errall = 0.5*(err + errnc + abs(err - errnc))
let errall = 0.5*(errall + errrail + abs(errall - errrail))
meas tran tlast when errall=0.01 cross=last

* Time from the start of the ramp to half the current, so a start during the
* ramp shows even when settle_us is 0
let frac = iout/$iopval
meas tran thalf when frac=0.5 rise=last
let start_us = thalf*1e6
print start_us
let ok = (op1.iop ge op1.iop_lo) & (op1.iop le op1.iop_hi)
let ok = ok & (abs(iend/$iopval - 1) lt 0.01) & (abs(ncend/$ncval - 1) lt 0.01)
let ok = ok & (abs(iddend/op1.iddop - 1) lt 0.01) & (abs(railend/$railval - 1) lt 0.01)
if ok
  let settle_us = (tlast - 10u)*1e6
  if settle_us lt 0
    let settle_us = 0
  end
  print settle_us
else
  * Not at the conducting state by the end of the run, so the figure is the 10 us that the run
  * lasts after the ramp, a lower bound that fails the row as a measured value.
  echo startup: not within 1 % of the conducting operating point at the end of the run
  let settle_us = 10
  print settle_us
end
.endc
