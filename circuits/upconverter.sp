* Upconverter top: port blocks, core, interstage lines and wake-up timer

.include wake_timer.sp

.subckt upconverter ifp ifn lo rf en clk ready vcc vddl gnd ltie=20p

xif ifp ifn vbias base_p base_n gnd if_port
xlo lo base_p base_n gnd lo_splitter
xcore base_p base_n coll_p coll_n emit_p emit_n out_p out_n tie vcas vbias en vcc vddl gnd core
xroute tie vcas ind l={ltie} f0=140e9 $ route from the tied T3/T4 bases to C4, 20 pH expected
xbal out_p out_n rf vcc gnd output_balun

* Interstage lines
xtlp coll_p emit_p tline z0=50 td=0.5p f0=140e9 $ 40 um route between the T1 and T3 arrays, part of the pi with both capacitances
xtln coll_n emit_n tline z0=50 td=0.5p f0=140e9

xtimer clk en ready vddl gnd wake_timer

.ends upconverter
