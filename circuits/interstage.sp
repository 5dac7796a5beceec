* Interstage lines between the T1/T2 collectors and the T3/T4 emitters

.subckt interstage coll_p coll_n emit_p emit_n gnd
xtlp coll_p emit_p tline z0=50 td=0.5p f0=140e9 $ 40 um route between the T1 and T3 arrays, part of the pi with both capacitances
xtln coll_n emit_n tline z0=50 td=0.5p f0=140e9
.ends interstage
