model: behavioural model of the upconverter driven as in conv, one or two IF tones

xdut ifp ifn lo rf en vcc 0 upconverter_model

.subckt upconverter_model ifp ifn lo rf en vcc gnd
nmodel ifp ifn lo rf en vcc gnd upconverter
+ if_conductance={if_conductance} if_capacitance={if_capacitance} if_inductance={if_inductance}
+ lo_conductance={lo_conductance} lo_capacitance={lo_capacitance} lo_inductance={lo_inductance}
+ transconductance={transconductance} limit_voltage={limit_voltage} lo_amplitude={lo_amplitude}
+ leak_conductance={leak_conductance} leak_capacitance={leak_capacitance}
+ supply_current={supply_current}
.model upconverter upconverter
.ends upconverter_model

* Supplies
vcc vcc 0 {vdd}

* IF, each leg from 50 ohm, pif available in 100 ohm differential for each tone
* The second tone (fif2) is on when second = 1
vifp sifp xifp dc 0 sin(0 {sqrt(0.2*10**(pif/10))} {fif} 0 0 -4.5)
vifn sifn xifn dc 0 sin(0 {sqrt(0.2*10**(pif/10))} {fif} 0 0 175.5)
vifp2 xifp 0 dc 0 sin(0 {second*sqrt(0.2*10**(pif/10))} {fif2} 0 0 0)
vifn2 xifn 0 dc 0 sin(0 {second*sqrt(0.2*10**(pif/10))} {fif2} 0 0 180)
rifp sifp ifp 50
rifn sifn ifn 50

* LO from 50 ohm, plo available
vlo slo 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo} 0 0 0)
rlo slo lo 50

* EN held high through a source resistance
ven sen 0 {vddl}
ren sen en 100

* Load
rrf rf 0 50

.end
