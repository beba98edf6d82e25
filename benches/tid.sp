* tid: the function bench with radiation-induced leakage across the NMOS off in hold

* =============================================================================
* tid.sp    held error with 1.5 MOhm across every NMOS off in hold
* =============================================================================

.include function.inc

* ----------------------------------------------------------------------------
* Leakage of the study of TID failures in SAR ADCs
* ----------------------------------------------------------------------------
* 1.5 MOhm across each NMOS that is off in hold and touches the signal path: the input switch
* and the CMFB's cmc refresh. Every reset on a summing node, a bottom plate, an output or a
* sense plate is a PMOS.
rleak_inp  vinp              xdut.xana.bpp    1.5meg
rleak_inn  vinn              xdut.xana.bpn    1.5meg
rleak_cmc  xdut.xana.cmc     xdut.xana.ncmref 1.5meg
.end
