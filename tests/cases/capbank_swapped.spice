* capbank_swapped: the bank with cap top[0]'s plates swapped (a deliberate wrong case for
* tests/test_capbank_bench.py), written by hand
* ----------------------------------------------------------------------------
* capbank_swapped.spice  Cap top[0] on its Metal5 plate
* ----------------------------------------------------------------------------
* top[0] reaches its eight units' Metal5 plates (31 x 31 um each), which extraction sees over the
* substrate at 7.136 aF/um^2 (the kit's Magic extraction table, metal5 area cap): 54.9 fF
.subckt capbank top[7] top[6] top[5] top[4] top[3] top[2] top[1] top[0] bot
XC0 bot top[0] cap_cmim w=29.8u l=29.8u m=8
CP0 top[0] bot 54.9f
XC1 top[1] bot cap_cmim w=29.8u l=29.8u m=8
XC2 top[2] bot cap_cmim w=29.8u l=29.8u m=8
XC3 top[3] bot cap_cmim w=29.8u l=29.8u m=8
XC4 top[4] bot cap_cmim w=29.8u l=29.8u m=8
XC5 top[5] bot cap_cmim w=29.8u l=29.8u m=8
XC6 top[6] bot cap_cmim w=29.8u l=29.8u m=8
XC7 top[7] bot cap_cmim w=29.8u l=29.8u m=8
.ends
