* Upconverter top: port blocks, core, interstage lines and wake-up timer

.include routes.sp
.include wake_timer.sp
.include interstage.sp

.subckt upconverter ifp ifn lo rf en clk ready vcc vddl gnd
.include top_inputs.sp
xcore base_p base_n coll_p coll_n emit_p emit_n out_p out_n tie vcas vbias en vcc vddl gnd core
.include top_outputs.sp
xlines coll_p coll_n emit_p emit_n gnd interstage
xtimer clk en ready vddl gnd wake_timer
.ends upconverter
