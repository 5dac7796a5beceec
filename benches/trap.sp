trap: the macro against a copy with a 2 GHz trap between the pairs

.include ../circuits/wake_timer.sp

* The top's wiring, with an ideal series L-C to ground at each interstage node.
* trap = 1 shorts the IF current of T1/T2 there, so T3/T4 see no IF to remix.
.subckt upconverter_trap ifp ifn lo rf en clk ready vcc vddl gnd
xif ifp ifn vbias base_p base_n gnd if_port
xlo lo base_p base_n gnd lo_splitter
xcore base_p base_n coll_p coll_n emit_p emit_n out_p out_n tie vcas vbias en vcc vddl gnd core
xroute tie vcas ind l=20p f0=140e9
xbal out_p out_n rf vcc gnd output_balun
xtlp coll_p emit_p tline z0=50 td=0.5p f0=140e9
xtln coll_n emit_n tline z0=50 td=0.5p f0=140e9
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

* Supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* IF, each leg from 50 ohm, pif available in 100 ohm differential
* The IF starts 4.5 deg early, atan(1/(w tau)) for the 1 ns time constant of the coupling
* capacitors, so they start at their steady-state charge. From zero phase they
* hold a differential offset that decays over nanoseconds and mixes with the
* LO into a false LO tone at the RF port.
vifp sifp 0 dc 0 sin(0 {sqrt(0.2*10**(pif/10))} {fif} 0 0 -4.5)
vifn sifn 0 dc 0 sin(0 {sqrt(0.2*10**(pif/10))} {fif} 0 0 175.5)
rifp sifp ifp 50
rifn sifn ifn 50

* LO from 50 ohm, plo available
vlo slo 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo} 0 0 0)
rlo slo lo 50

* EN held high, CLK at 200 MHz, both through a source resistance
ven sen 0 {vddl}
ren sen en 100
vclk sclk 0 pulse(0 {vddl} 0.1n 75p 75p 2.425n 5n)
rclk sclk clk 50

* Loads
rrf rf 0 50
cready ready 0 5f $ one gate of the receiving logic

.end
