* ----------------------------------------------------------------------------
* shield_bare_open.spice  Bare structure with no line-to-victim capacitor
* ----------------------------------------------------------------------------
.subckt shieldline_vic a victim vss
C0 a victim 0.1f
C1 a vss 16f
.ends shieldline_vic

.subckt shieldline_bare a victim
C0 a sub 1.9f
C1 victim sub 1.9f
.ends shieldline_bare
