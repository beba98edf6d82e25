holdamp open-loop gain, bandwidth and supply current
* =============================================================================
* holdamp.sp    open-loop bench of the hold amplifier
* =============================================================================

.include ../spice/holdamp.spice

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

vdd    vdda   0      {vdd}
vref   vcmsrc 0      1.2
rcm    vcmsrc vcm    50
iref   0      ibias  10u

* -----------------------------------------------------------------------------
* Amplifier with 2 pF loads
* -----------------------------------------------------------------------------

xamp   vdda 0 ibias inp inn outp outn cmc ncmref holdamp
cloadp outp   0      2p
cloadn outn   0      2p

* DC feedback only: each output drives its own input through 1 GH, which is
* negative feedback because a rise of inp lowers outp.
lfbp   outp   fbp    1g
lfbn   outn   fbn    1g
vacp   inp    fbp    dc 0 ac 0.5
vacn   inn    fbn    dc 0 ac -0.5

* Common mode held by a bench-only 1 GOhm averager. The offset source is set
* to ncmref - vcm after the first operating point, as the CMFB refresh does.
rsp    outp   avg    1g
rsn    outn   avg    1g
voff   cmc    avg    0

.control
save all
op
let offset = v(ncmref) - v(vcm)
alter voff dc = $&offset
op
let outcm_mv   = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let idd_ua     = -1e6 * i(vdd)
let tail_v     = v(xamp.tail)
let fold_v     = v(xamp.foldp)
let source_v   = v(xamp.srcp)
print outcm_mv idd_ua tail_v fold_v source_v

* Gain at the centre, then with the outputs at 0.75 V and 1.65 V. The DC
* offset in series with each feedback path sets the output difference.
* Point 40 of the sweep is 100 Hz.
ac dec 20 1 1g
let gain    = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gaindb  = db(gain)
meas ac gain_mid_db find gaindb at=100
meas ac ugf_hz      when gaindb=0 fall=1
let ugf_mhz = ugf_hz / 1e6
print gain_mid_db ugf_mhz
set gain_mid = $&gain_mid_db
set gain_min = $&gain_mid_db

foreach swing 0.45 -0.45
  alter vacp dc = $swing
  alter vacn dc = -$swing
  op
  ac dec 20 1 1g
  let gaindb    = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let gain_edge = gaindb[40]
  let lower     = gain_edge lt $gain_min
  if lower
    set gain_min = $&gain_edge
  end
end
let gain_db = $gain_min
print gain_db
.endc
.end
