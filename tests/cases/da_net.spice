* =============================================================================
* da_net.spice    small hierarchy for the absorption generator test
* =============================================================================

.subckt unit top bottom
xc1 top bottom cap_cmim w=10u l=10u
.ends unit

.subckt pair vss plus minus
xa plus inner unit
xb inner minus unit
xw inner vss cparasitic c=1f
.ends pair

.subckt root vss in out
xp vss in out pair
xg out vss unit
xd vss vss unit
.ends root

* Top level, as a bench's include writes it
xdut 0 in out root
xload out 0 cap_cmim w=5u l=4u
