* =============================================================================
* bench.inc    top level of the net test
* =============================================================================

.include ../spice/sw.spice
.include ../spice/pair.spice
.include da_bench.inc

xdut vdd 0 inp inn outp outn p1 pair

.nodeset v(xdut.xa.bt)=3.1 v(xdut.xb.g)=3.1
