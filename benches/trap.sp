trap: the macro against a copy with a 2 GHz trap between the pairs

.include ../circuits/upconverter.sp
.include stimulus.sp

* The top with an ideal series L-C to ground at each interstage node.
* trap = 1 shorts the IF current of T1/T2 there, so T3/T4 see no IF to remix.
.subckt upconverter_trap ifp ifn lo rf en clk ready vcc vddl gnd
.include ../circuits/top_inputs.sp
xcore base_p base_n coll_p coll_n emit_p emit_n out_p out_n tie vcas vbias en vcc vddl gnd core
.include ../circuits/top_outputs.sp
xlines coll_p coll_n emit_p emit_n gnd interstage
xtimer clk en ready vddl gnd wake_timer

* Traps, 1 nH and 6.33 pF resonate at 2 GHz and load 140 GHz with 880 ohm
ltrp coll_p trp1 1n
ctrp trp1 trp2 6.333p
rtrp trp2 gnd {trap > 0.5 ? 1e-3 : 1e12}
ltrn coll_n trn1 1n
ctrn trn1 trn2 6.333p
rtrn trn2 gnd {trap > 0.5 ? 1e-3 : 1e12}
.ends upconverter_trap

xdut ifp ifn lo rf en clk ready vcc vddl 0 upconverter_trap

ven sen 0 {vddl}
vclkrun clkrun 0 pulse(0 {vddl} 0.1n 75p 75p 2.425n 5n)
vclkgate clkgate 0 1
vlogate logate 0 1

.end
