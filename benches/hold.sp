hold flip-around track and hold of a DC full-scale input, both polarities
* =============================================================================
* hold.sp    caparray, holdamp and cmfb in the flip-around
* =============================================================================

.param vddd=1.2
.include ../spice/caparray.spice
.include ../spice/holdamp.spice
.include ../spice/cmfb.spice

* -----------------------------------------------------------------------------
* Supplies, reference and bias
* -----------------------------------------------------------------------------

vdd    vdda   0      {vdd}
vref   vcmsrc 0      1.2
rcm    vcmsrc vcm    50
iref   0      ibias  10u

* -----------------------------------------------------------------------------
* Phases
* -----------------------------------------------------------------------------

* Track 0 to 450 ns, p1e opens 1.5 ns ahead of p1, p2 follows 3 ns after p1
* and ends 3 ns before the next track. Period 1 us.
vp1    p1s    0      pulse({vdd} 0 450n 1n 1n 548n 1u)
vp1b   p1bs   0      pulse(0 {vdd} 450n 1n 1n 548n 1u)
vp1e   p1es   0      pulse({vdd} 0 448.5n 1n 1n 549.5n 1u)
vp1eb  p1ebs  0      pulse(0 {vdd} 448.5n 1n 1n 549.5n 1u)
vp2    p2s    0      pulse(0 {vdd} 454n 1n 1n 541n 1u)
vp2b   p2bs   0      pulse({vdd} 0 454n 1n 1n 541n 1u)
rp1    p1s    p1     50
rp1b   p1bs   p1b    50
rp1e   p1es   p1e    50
rp1eb  p1ebs  p1eb   50
rp2    p2s    p2     50
rp2b   p2bs   p2b    50
rprst  prst   0      50
rprstb prstb  vdda   50

* -----------------------------------------------------------------------------
* Input, +FS in the first cycle and -FS in the second
* -----------------------------------------------------------------------------

vinp   inps   0      pwl(0 1.65 995n 1.65 996n 0.75)
vinn   inns   0      pwl(0 0.75 995n 0.75 996n 1.65)
rinp   inps   inp    200
rinn   inns   inn    200

* Bench stand-in for the bootswitches: wide transmission gates on p1
xsbpn  inp    p1     bpp    0      sg13_hv_nmos w=100u l=0.45u ng=10
xsbpp  inp    p1b    bpp    vdda   sg13_hv_pmos w=200u l=0.4u  ng=20
xsbnn  inn    p1     bpn    0      sg13_hv_nmos w=100u l=0.45u ng=10
xsbnp  inn    p1b    bpn    vdda   sg13_hv_pmos w=200u l=0.4u  ng=20

* -----------------------------------------------------------------------------
* Blocks and loads
* -----------------------------------------------------------------------------

xarr   vdda 0 vcm bpp bpn sump sumn outp outn p1 p1b p1e p1eb p2 p2b prst prstb
+      caparray
xamp   vdda 0 ibias sump sumn outp outn cmc ncmref holdamp
xcmfb  vdda 0 vcm outp outn cmc p1 p1b p2 p2b ncmref cmfb
cloadp outp   0      2p
cloadn outn   0      2p

.control
save v(outp) v(outn) v(bpp) v(bpn) v(vcm) v(sump) v(sumn) v(cmc) i(vdd)
tran 0.1n 2u
let vout = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn)) / 2 - v(vcm)
let vsam = v(bpp) - v(bpn)

* Reads 400 ns and 500 ns after p1 falls in each cycle
meas tran sam1  find vsam at=448n
meas tran out1a find vout at=850n
meas tran out1b find vout at=950n
meas tran cm1   find vcmo at=950n
meas tran sam2  find vsam at=1448n
meas tran out2a find vout at=1850n
meas tran out2b find vout at=1950n
meas tran cm2   find vcmo at=1950n
meas tran iavg  avg i(vdd) from=1u to=2u

* Worst of the two polarities, max(a, b) = (a + b + |a - b|) / 2
let err1      = abs(out1b - sam1)
let err2      = abs(out2b - sam2)
let dev1      = abs(out1a - out1b)
let dev2      = abs(out2a - out2b)
let cm_larger = abs(cm1) ge abs(cm2)
let err_mv    = 500 * (err1 + err2 + abs(err1 - err2))
let settle_mv = 500 * (dev1 + dev2 + abs(dev1 - dev2))
let cm_mv     = 1000 * (cm_larger * cm1 + (1 - cm_larger) * cm2)
let idd_ua    = -1e6 * iavg
print err_mv cm_mv settle_mv idd_ua
.endc
.end
