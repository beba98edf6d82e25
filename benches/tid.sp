* tid: the function bench with radiation-induced leakage across NMOS off in hold

* =============================================================================
* tid.sp    held error with 1.5 MOhm across NMOS off in hold
* =============================================================================

* The input moves to the next level 20 ns into each hold, as a multiplexed housekeeping channel
* does, so the leak across the open input switch sees the full step. The sampled value is still
* read as clk_s falls.
.param next_level=20n

.include function.inc

* ----------------------------------------------------------------------------
* Leakage of the study of TID failures in SAR ADCs
* ----------------------------------------------------------------------------
* 1.5 MOhm across every NMOS that is off in hold beside the signal. The SAR load's top-plate
* reset is a PMOS and carries none.

* Input switches, input to bottom plate
rleak_inp  vinp          xdut.xana.bpp    1.5meg
rleak_inn  vinn          xdut.xana.bpn    1.5meg

* Test mux, output to the tester pin
rleak_mxp  outp          atp              1.5meg
rleak_mxn  outn          atn              1.5meg

* CMFB refresh of cmc
rleak_cmc  xdut.xana.cmc xdut.xana.ncmref 1.5meg
.end
