pdn: upconverter powered down with CLK stopped, LO and IF applied after a long settle

.include ../circuits/upconverter.sp

xdut ifp ifn lo rf en clk ready vcc vddl 0 upconverter

* Power-down state
* en_hb sits at VCC and en_h at ground. The switches clamp vbias, ref, vcas and
* ft to ground, and the mirror top, the cascode's top and dio, the T3/T4 bases
* and the port filters hang on those nodes through resistors or inductors.
* Five nodes float between junctions and off switches: emit_p and emit_n (one
* net each with coll_p and coll_n), the mirror's cascode emitter mid, fc1
* between the two fast-charge PMOS, and bot under the cascode's diode. The
* last three are probed by their names in the extracted core, which is flat.

.include stimulus.sp

* Timing
* EN falls at ten from the operating point with EN high. The floating nodes
* charge through leakage alone and take about a millisecond, so the LO and IF
* stay off until tlo and then run for the last 2.5 ns. Both start from zero
* phase at tlo. tstop is a round number because ngspice writes a vector into a
* command with six digits.
.param ten=20n tstop=2m tlo={tstop-2.5n}
.param if_start={tlo} if_phase=0 lo_start={tlo}
.csparam tlo={tlo}
.csparam tstop={tstop}
vlogate logate 0 1

* EN falls, CLK runs four cycles and stops low
* The extra corners of the EN source are breakpoints. A sine sets none where
* it starts, and without the one at tlo ngspice steps straight over the LO
* with the long steps of the settle. The others put time points exactly on
* the edges of the averaging windows.
ven sen 0 pwl(0 {vddl} {ten} {vddl} {ten+75p} 0 {tlo-2n} 0 {tlo} 0 {tlo+0.5n} 0 {tlo+1.5n} 0)
vclkrun clkrun 0 pulse(0 {vddl} 0.1n 75p 75p 2.425n 5n 4)
vclkgate clkgate 0 1

* Charge meters on both supplies
* The LO drives milliamperes of displacement current through VCC, and meas avg
* of i(vcc) over whole periods misses the DC by far more than the leakage.
* Here ngspice integrates the supply current with its own method, so the
* charges of the circuit's capacitors cancel over whole periods and what is
* left is the DC charge. The meters start just before the windows, and 1 fF
* reads 1 fC as 1 V. With the LO on, the reading still carries a few nA of
* Newton error at reltol 1e-4, which is why the LO-off figure is printed next
* to it.
vgate gate 0 pwl(0 0 {tlo-3n} 0 {tlo-2.5n} 1)
bqvcc 0 qvcc i=-i(vcc)*v(gate)
cqvcc qvcc 0 1f
rqvcc qvcc 0 1e12
bqvddl 0 qvddl i=-i(vddl)*v(gate)
cqvddl qvddl 0 1f
rqvddl qvddl 0 1e12

.control

* Settle without tmax, then 2.5 ns of LO
* With no tmax, tstep caps the step of the settle, and ngspice's own step
* control resolves the LO once the breakpoint at tlo has cut the step.
tran 1u $&tstop

* Window edges
let edges = vector(6)
let edges[0] = tlo/2
let edges[1] = tlo - 2n
let edges[2] = tlo
let edges[3] = tlo + 0.5n
let edges[4] = tlo + 1.5n
let edges[5] = tstop

* Meters at the edges, read by index
let index = vector(6)
let charge = vector(6)
let logic = vector(6)
let drawn = vector(6)
let n = 0
while n < 6
  let k = floor(mean(time lt edges[n])*length(time) + 0.5)
  let k = min(max(k, 1), length(time) - 1)
  let part = (edges[n] - time[k-1])/(time[k] - time[k-1])
  let index[n] = k
  let charge[n] = 1e-15*(v(qvcc)[k-1] + part*(v(qvcc)[k] - v(qvcc)[k-1]))
  let logic[n] = 1e-15*(v(qvddl)[k-1] + part*(v(qvddl)[k] - v(qvddl)[k-1]))
  let drawn[n] = -(i(vcc)[k-1] + part*(i(vcc)[k] - i(vcc)[k-1]))
  let n = n + 1
end

* Average currents
let drawn_half = drawn[0]
let drawn_off = (charge[2] - charge[1])/2e-9
let drawn_first = (charge[4] - charge[3])/1e-9
let drawn_second = (charge[5] - charge[4])/1e-9
let drawn_logic = (logic[5] - logic[4])/1e-9
echo "pdn: VCC current with the LO off, $&drawn_half A at tlo/2 and $&drawn_off A before tlo"
echo "pdn: VCC current with the LO on, $&drawn_first A from 0.5 ns and $&drawn_second A from 1.5 ns"

* LO at a base
let k_first = index[3]
let k_second = index[4]
let k_end = length(time) - 1
let base = v(xdut.base_p)[k_second,k_end]
let swing = vecmax(base) - vecmin(base)
echo "pdn: LO at base_p, $&swing V peak to peak from 1.5 ns"

* Floating nodes
let k_half = index[0]
let k_off = index[2]
foreach node xdut.emit_p xdut.emit_n xdut.xcore.xbias_xmirror_mid xdut.xcore.xbias_fc1 xdut.xcore.xcas_bot
  let at_half = v($node)[k_half]
  let at_off = v($node)[k_off]
  let on_first = mean(v($node)[k_first,k_second])
  let on_second = mean(v($node)[k_second,k_end])
  echo "pdn: $node at $&at_half V at tlo/2 and $&at_off V at tlo, mean with the LO on $&on_first V from 0.5 ns and $&on_second V from 1.5 ns"
end

* Figures, void while the current drifts
let limit_on = max(0.1*abs(drawn_second), 50e-9)
let limit_off = max(0.1*abs(drawn_off), 50e-9)
if abs(drawn_first - drawn_second) > limit_on
  echo "pdn: VCC current still drifts with the LO on, no figures"
else
  if abs(drawn_half - drawn_off) > limit_off
    echo "pdn: VCC current still drifts with the LO off, no figures"
  else
    let idd_ua = 1e6*drawn_second
    let idd_lo_off_ua = 1e6*drawn_off
    let iddl_ua = 1e6*drawn_logic
    print idd_ua idd_lo_off_ua iddl_ua
    if idd_ua < 0
      echo "pdn: idd_ua is negative, so the LO-on average is below the numerical noise"
    end
  end
end
.endc

.end
