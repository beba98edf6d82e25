* =============================================================================
* stress_net.spice    small hierarchy for the stress-probe generator test
* =============================================================================

.subckt inverter vdd vss in out
xn out in vss vss sg13_hv_nmos w=1u l=0.45u
xp out in vdd vdd sg13_hv_pmos w=2u l=0.4u
xc out vss cap_cmim w=7u l=7u
.ends inverter

* Top level, as a bench's include writes it
xdut vdda 0 a b inverter
