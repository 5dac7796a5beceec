conv: upconverter driven at its ports, IF and LO on, EN high, CLK running

.include ../circuits/upconverter.sp
.include stimulus.sp

xdut ifp ifn lo rf en clk ready vcc vddl 0 upconverter

ven sen 0 {vddl}
vclkrun clkrun 0 pulse(0 {vddl} 0.1n 75p 75p 2.425n 5n)
vclkgate clkgate 0 1
vlogate logate 0 1

.end
