conv: upconverter driven at its ports, IF and LO on, EN high, CLK running

.include ../circuits/upconverter.sp

xdut ifp ifn lo rf en clk ready vcc vddl 0 upconverter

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

* Loads. The RF load's source is silent but in the ports bench, where it
* probes the RF port at frf with arf volts (peak, open circuit).
rrf rf srf 50
vrf srf 0 dc 0 sin(0 {arf} {frf} 0 0 0)
cready ready 0 5f $ one gate of the receiving logic

.end
