* =============================================================================
* pm.inc    hold configuration with its loop probes
* =============================================================================

.param cload=2p
.include da_pm.inc

* -----------------------------------------------------------------------------
* Supplies, reference and bias
* -----------------------------------------------------------------------------

vdd    vdda   0      {vdd}
vref   vcmsrc 0      1.2
rcm    vcmsrc vcm    50
xbias  vdda   0      ibias  bias

* -----------------------------------------------------------------------------
* Phases held at their hold levels
* -----------------------------------------------------------------------------

vhi    phi    0      {vdd}
* The summing-node switch gates rest on the gate rail, vcm + (vdda - vcm) / 4
vlo    plo    0      {0.9 + 0.25*vdd}
rpo    po     0      50
rpob   pob    phi    50
rp1eb  p1eb   plo    50
rp2    p2     phi    50
rp2b   p2b    0      50
rprstb prstb  phi    50
rprsts prstb_sum plo  50

* -----------------------------------------------------------------------------
* Hold loop with its probes
* -----------------------------------------------------------------------------

xarr   vdda 0 vcm bpp bpn sump sumn outp outn po pob p1eb p2 p2b prstb prstb_sum caparray
xamp   vdda 0 ibias ginp ginn outp outn gcmc ncmref holdamp
xcmfb  vdda 0 vcm outp outn fbcmc po pob p2 p2b ncmref cmfb
cloadp outp   0      {cload}
cloadn outn   0      {cload}

* Loop probes at the amplifier gates and at the cmc gates. Both sides of
* each break are capacitive, so the loop gain is taken from a voltage and a
* current injection combined (Middlebrook), not from the voltage ratio alone.
vinjp  ginp   sump   dc 0 ac 0
vinjn  ginn   sumn   dc 0 ac 0
vinjc  gcmc   fbcmc  dc 0 ac 0
iinjp  0      ginp   dc 0 ac 0
iinjn  0      ginn   dc 0 ac 0
iinjc  0      gcmc   dc 0 ac 0

* -----------------------------------------------------------------------------
* Bench-only DC paths, open above 1 kHz
* -----------------------------------------------------------------------------

* Each output feeds its own summing node, so Cs holds 0 V as after a
* mid-scale sample. The sense node follows the outputs' mean plus the refresh
* offset ncmref - vcm, which is set after the first operating point.
lholdp outp   sump   1g
lholdn outn   sumn   1g
rsensp outp   avg    1g
rsensn outn   avg    1g
voff   fbcmc  avg    0

.control
save all
op
let offset = v(ncmref) - v(vcm)
alter voff dc = $&offset
op
let op_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let idd_ua   = -1e6 * i(vdd)
print op_cm_mv idd_ua
set cm_mv = $&op_cm_mv

* Differential loop, voltage then current injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 1k 1g
set plot_dv = $curplot
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1k 1g
set plot_di = $curplot
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* Common-mode loop, voltage then current injection
alter @vinjc[acmag] = 1
ac dec 40 1k 1g
set plot_cv = $curplot
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 1k 1g
set plot_ci = $curplot

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tvd = -({$plot_dv}.v(sump) - {$plot_dv}.v(sumn)) / ({$plot_dv}.v(ginp) - {$plot_dv}.v(ginn))
let iyd = {$plot_di}.i(vinjp) - {$plot_di}.i(vinjn)
let tid = iyd / (1 - iyd)
let tdiff = (tvd * tid - 1) / (tvd + tid + 2)
let tvc = -{$plot_cv}.v(fbcmc) / {$plot_cv}.v(gcmc)
let iyc = {$plot_ci}.i(vinjc)
let tic = iyc / (1 - iyc)
let tcm = (tvc * tic - 1) / (tvc + tic + 2)

let tdb    = db(tdiff)
let tph    = 180 / pi * cph(tdiff)
let cdb    = db(tcm)
let cphase = 180 / pi * cph(tcm)
meas ac ugf_diff_hz when tdb=0 fall=1
meas ac ph_diff     find tph when tdb=0 fall=1
meas ac ugf_cm_hz   when cdb=0 fall=1
meas ac ph_cm       find cphase when cdb=0 fall=1

let ugf_diff_mhz = ugf_diff_hz / 1e6
let ugf_cm_mhz   = ugf_cm_hz / 1e6
let pm_diff_deg  = 180 + ph_diff
let pm_cm_deg    = 180 + ph_cm
print ugf_diff_mhz ugf_cm_mhz

* The margins count only when the hold operating point is within 20 mV.
let cm_ok = abs($cm_mv) lt 20
if cm_ok
  print pm_diff_deg pm_cm_deg
else
  echo pm_diff_deg = failed
  echo pm_cm_deg = failed
end
.endc
