* tid: the function bench with radiation-induced leakage across the NMOS off in hold

* =============================================================================
* tid.sp    held error with 1.5 MOhm across every NMOS off in hold
* =============================================================================

.include function.inc

* ----------------------------------------------------------------------------
* Leakage of the study of TID failures in SAR ADCs
* ----------------------------------------------------------------------------
* 1.5 MOhm across each NMOS that is off in hold and touches the signal path: the input
* switch, the bottom-plate reset, the output reset and the CMFB refresh. No NMOS touches a
* summing node.
rleak_inp  vinp              xdut.xana.bpp  1.5meg
rleak_inn  vinn              xdut.xana.bpn  1.5meg
rleak_bpp  xdut.xana.bpp     vcm            1.5meg
rleak_bpn  xdut.xana.bpn     vcm            1.5meg
rleak_outp outp              vcm            1.5meg
rleak_outn outn              vcm            1.5meg
rleak_senp xdut.xana.xcmfb.sensp vcm        1.5meg
rleak_senn xdut.xana.xcmfb.sensn vcm        1.5meg
rleak_cmc  xdut.xana.cmc     xdut.xana.ncmref 1.5meg
.end
