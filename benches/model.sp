model: behavioural model of the upconverter driven as in conv, one or two IF tones

.include stimulus.sp

* The model has no timer, so READY is held low
.subckt upconverter_model ifp ifn lo rf en clk ready vcc vddl gnd
nmodel ifp ifn lo rf en vcc gnd upconverter
+ if_conductance={if_conductance} if_capacitance={if_capacitance} if_inductance={if_inductance}
+ lo_conductance={lo_conductance} lo_capacitance={lo_capacitance} lo_inductance={lo_inductance}
+ transconductance={transconductance} limit_voltage={limit_voltage} lo_amplitude={lo_amplitude}
+ leak_conductance={leak_conductance} leak_capacitance={leak_capacitance}
+ supply_current={supply_current}
.model upconverter upconverter
rready ready gnd 1meg
.ends upconverter_model

xdut ifp ifn lo rf en clk ready vcc vddl 0 upconverter_model

ven sen 0 {vddl}
vclkrun clkrun 0 0
vclkgate clkgate 0 0
vlogate logate 0 1

.end
