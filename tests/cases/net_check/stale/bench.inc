* =============================================================================
* bench.inc    top level of the net test, with names that no net carries
* =============================================================================

.include ../spice/sw.spice
.include ../spice/pair.spice
.include da_stale.inc

xdut vdd 0 inp inn outp outn p1 pair

* A port named from inside, which ngspice would take as a new node
.nodeset v(xdut.xa.in)=1.2 v(xdut.xb.g)=3.1
