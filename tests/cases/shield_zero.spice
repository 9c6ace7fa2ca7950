* ----------------------------------------------------------------------------
* shield_zero.spice  Shielded line with no coupling to its victim
* ----------------------------------------------------------------------------
.subckt shieldline_vic a victim vss
C0 vss victim 7.49086f
C1 vss a 16.3732f
C2 a sub 0.01254f
C3 victim sub 1.77177f
C4 vss sub 6.52675f
.ends

.subckt shieldline_bare a victim
Cw0 a untied_substrate 1.88929e-15
Cw1 a victim 2.47888e-15
Cw2 untied_substrate victim 1.88929e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends shieldline_bare
