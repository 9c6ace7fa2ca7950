* ----------------------------------------------------------------------------
* shield_garbled.spice  A capacitor line cut short
* ----------------------------------------------------------------------------
.subckt shieldline_vic a victim vss
C0 a victim 0.1f
C1 a vss
.ends shieldline_vic

.subckt shieldline_bare a victim
C0 a victim 2.2f
.ends shieldline_bare
