* =============================================================================
* th_analog.spice    analog blocks of the track-and-hold
* =============================================================================

.include phasegen.spice
.include bootswitch.spice
.include caparray.spice
.include holdamp.spice
.include cmfb.spice
.include bias.spice
.include testmux.spice
.include gaterail.spice

.subckt th_analog vdda vss vddd vcm vinp vinn outp outn atp atn trk rst tmx

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
xrail  vdda vss vcm rail gaterail
xphase vdda vddd vss rail trk rst tmx p1 p1b p1e p1eb p2 p2b prst prstb prstb_sum ptm ptmb po
+ pob phasegen

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
xswp   vdda vss vinp bpp p1 p1b bootswitch
xswn   vdda vss vinn bpn p1 p1b bootswitch
xarr   vdda vss vcm bpp bpn sump sumn outp outn po pob p1eb p2 p2b prstb prstb_sum caparray
xamp   vdda vss ibias sump sumn outp outn cmc ncmref holdamp
xcmfb  vdda vss vcm outp outn cmc po pob p2 p2b ncmref cmfb
xbias  vdda vss ibias bias
xmux   vdda vss outp outn atp atn ptm ptmb testmux

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Routes between the blocks, before layout: about 0.1 fF/um at 100 to 400 um.
xwire_bpp  bpp   vss cparasitic c=30f
xwire_bpn  bpn   vss cparasitic c=30f
xwire_outp outp  vss cparasitic c=40f
xwire_outn outn  vss cparasitic c=40f
xwire_vcm  vcm   vss cparasitic c=40f
xwire_p1   p1    vss cparasitic c=40f
xwire_p1b  p1b   vss cparasitic c=40f
xwire_p1e  p1e   vss cparasitic c=20f
xwire_p1eb p1eb  vss cparasitic c=20f
xwire_po   po    vss cparasitic c=30f
xwire_pob  pob   vss cparasitic c=30f
xwire_p2   p2    vss cparasitic c=30f
xwire_p2b  p2b   vss cparasitic c=30f

* ----------------------------------------------------------------------------
* Junctions of the switched wells
* ----------------------------------------------------------------------------
* Neither the kit's MOS model nor Magic's extraction carries an n-well's junction to the
* substrate. Each switched well gets the kit's isolation-box figures at 0 V (0.07 fF/um2 and
* 0.47 fF/um) on its drawn area and perimeter: 164 um2 and 70 um for the output reset, 74 um2
* and 49 um for the sense refresh.
xwell_arrp xarr.wellp  vss cparasitic c=45f
xwell_arrn xarr.welln  vss cparasitic c=45f
xwell_cmp  xcmfb.wellp vss cparasitic c=30f
xwell_cmn  xcmfb.welln vss cparasitic c=30f

.ends th_analog
