* ----------------------------------------------------------------------------
* shield_rc.spice  Both structures with their nets split into pieces
* ----------------------------------------------------------------------------
.subckt shieldline_vic a victim vss
C0 a__1 victim 0.1f
C1 victim__2 a 0.2f
C2 a__1 victim__1 5e-17
C3 a vss 16f
C4 victim vss__1 7f
C5 a a__1 1f
C6 victim untied_substrate 1.7f
* Magic's name for an unlabelled node, not a piece of a
C7 a_120_60# victim 5f
R0 a a__1 12.5
R1 victim victim__1 3
Rsubstrate untied_substrate 0 1m
.ends shieldline_vic

.subckt shieldline_bare a victim
Cw0 a victim 1.5e-15
Cw1 victim__3 a__2
+ 0.7e-15
Cw2 a__2 untied_substrate 1.9e-15
R0 a a__2 10
R1 victim victim__3 10
Rfloat0 untied_substrate 0 1e15
.ends shieldline_bare
