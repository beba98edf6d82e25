* tid: the function bench with radiation-induced leakage across NMOS off in hold

* =============================================================================
* tid.sp    held error with 1.5 MOhm across NMOS off in hold
* =============================================================================

.include function.inc

* ----------------------------------------------------------------------------
* Leakage of the study of TID failures in SAR ADCs
* ----------------------------------------------------------------------------
* 1.5 MOhm across the input switch and the CMFB's cmc refresh, NMOS that are off in hold beside
* the signal. Every reset on a summing node, a bottom plate, an output or a sense plate is a
* PMOS. The test mux's NMOS on the outputs are off in hold too and are not counted here.
rleak_inp  vinp              xdut.xana.bpp    1.5meg
rleak_inn  vinn              xdut.xana.bpn    1.5meg
rleak_cmc  xdut.xana.cmc     xdut.xana.ncmref 1.5meg
.end
