* model_cs: sampling capacitance of each caparray side and of one cap_cmim unit, at 1 MHz

* =============================================================================
* model_cs.sp    sampling capacitance for the model
* =============================================================================

* The absorption branches are left out: the figure is the capacitance of the cap_cmim itself,
* and the model carries the branches as its own state beside it.

* ----------------------------------------------------------------------------
* Caparray with every switch off
* ----------------------------------------------------------------------------
* Each side gets its own copy, so the bottom plate driven on one copy couples nothing into the
* other side's top plate. The current into the held top plate gives the capacitance.
vdda  vdda 0 {vdd}
vcm   vcm  0 1.2
voff  off  0 0
von   on   0 {vdd}
* Gate rail, vcm + (vdda - vcm) / 4, the high level of p1eb and prstb_sum
vlow  low  0 {0.9 + 0.25*vdd}

vbpp  bpp_p  0 dc 1.2 ac 1
vbpn  bpn_p  0 1.2
vsump sump_p 0 1.2
vsumn sumn_p 0 1.2
xarrp vdda 0 vcm bpp_p bpn_p sump_p sumn_p vcm vcm off on low off on on low caparray

vbpp2  bpp_n  0 1.2
vbpn2  bpn_n  0 dc 1.2 ac 1
vsump2 sump_n 0 1.2
vsumn2 sumn_n 0 1.2
xarrn vdda 0 vcm bpp_n bpn_n sump_n sumn_n vcm vcm off on low off on on low caparray

* ----------------------------------------------------------------------------
* One unit of the array, as the kit models it
* ----------------------------------------------------------------------------
vbot  bot 0 dc 1.2 ac 1
vtop  top 0 1.2
xunit top bot cap_cmim w=12.85u l=12.85u

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cs_p_ff = abs(imag(i(vsump)))/omega*1e15
let cs_n_ff = abs(imag(i(vsumn2)))/omega*1e15
let unit_ff = abs(imag(i(vtop)))/omega*1e15
print cs_p_ff cs_n_ff unit_ff
.endc
.end
