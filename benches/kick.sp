kick: common-mode ringing at the T3/T4 emitters after a short current pulse, LO on

.include ../circuits/routes.sp
.include ../circuits/interstage.sp
.include stimulus.sp

* The top without its wake-up timer, and a pulse into each T3/T4 emitter node
* kick is the peak current of each pulse, 1 ps wide between the half points.
.subckt upconverter_kick ifp ifn lo rf en vcc vddl gnd
.include ../circuits/top_inputs.sp
xcore base_p base_n coll_p coll_n emit_p emit_n out_p out_n tie vcas vbias en vcc vddl gnd core
.include ../circuits/top_outputs.sp
xlines coll_p coll_n emit_p emit_n gnd interstage
ikickp gnd emit_p pulse(0 {kick} {tkick} 0.2p 0.2p 0.8p 1)
ikickn gnd emit_n pulse(0 {kick} {tkick} 0.2p 0.2p 0.8p 1)
.ends upconverter_kick

xdut ifp ifn lo rf en vcc vddl 0 upconverter_kick

* EN high, CLK held low, LO on
* READY has no driver in this variant, so a resistor gives its load a DC path.
ven sen 0 {vddl}
vclkrun clkrun 0 0
vclkgate clkgate 0 0
vlogate logate 0 1
rready ready 0 1meg

.end
