* Interstage lines between the T1/T2 collectors and the T3/T4 emitters, with the core's leads at both ends

.subckt interstage coll_p coll_n emit_p emit_n gnd
xlcp coll_p line_cp ind l={lr_coll} f0=140e9
xlcn coll_n line_cn ind l={lr_coll} f0=140e9
xtlp line_cp line_ep tline z0=50 td=0.05p f0=140e9 $ 8.4 um across the bridge between the coll and emit pins
xtln line_cn line_en tline z0=50 td=0.05p f0=140e9
xlep line_ep emit_p ind l={lr_emit} f0=140e9
xlen line_en emit_n ind l={lr_emit} f0=140e9
.ends interstage
