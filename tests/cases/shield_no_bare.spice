* ----------------------------------------------------------------------------
* shield_no_bare.spice  Shielded structure alone, the bare one missing
* ----------------------------------------------------------------------------
.subckt shieldline_vic a victim vss
C0 a victim 0.1f
C1 a vss 16f
.ends shieldline_vic
