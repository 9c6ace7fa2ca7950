* ----------------------------------------------------------------------------
* shield_no_net.spice  Shielded structure extracted without its victim
* ----------------------------------------------------------------------------
.subckt shieldline_vic a vss
C0 a vss 16f
C1 a sub 0.01f
.ends shieldline_vic

.subckt shieldline_bare a victim
C0 a victim 2.2f
.ends shieldline_bare
