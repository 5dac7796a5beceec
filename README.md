# D-band upconverter macro

This is a hard macro for a 130 to 150 GHz backhaul transmitter on IHP SG13G2. It upconverts a 2 GHz differential IF to 138 GHz with a 140 GHz LO, using a balanced double-mixing cascode of npn13G2 HBTs. The IF and the LO both drive the bases of the common-emitter pair T1/T2, and the common-base pair T3/T4 mixes what it receives at its emitters a second time. The LO arrives at both bases in phase and the IF in antiphase, so the wanted product is differential at the collectors and the LO is common mode there. A common-mode trap at the collectors takes the LO there, and an output balun turns the differential RF into a single-ended 50 ohm port. The macro powers down between TDD bursts, and a wake-up timer raises READY a fixed number of clock cycles after EN.

```
              if_port                          core (drawn, every pin pair on its axis)                   cm_trap   output_balun
IFP o--||--+--RM--L--+--L--+--Lb--o base_p  T1 coll_p --Lc--line--Le-- emit_p T3 out_p --+--Lo--+
IFN o--||--+--RM--L--+--L--+--Lb--o base_n  T2 coll_n --Lc--line--Le-- emit_n T4 out_n --+--Lo--+== balun == C == o RF
           vbias     C     |                T3/T4 bases tied by 7 plates over the array  |          centre tap: 1.5 pF and 20 pH
LO  o--C--+--C-------------+ (to p and n)   tie --50 ohm-- vcas, C4 + 20 ohm     2 x 20 fF, 32 pH    to GND, 200 pH feed from VCC
          L                                 Lb, Lc, Le, Lo: the drawn routes, circuits/routes.sp
VCC, VDDL o-- 0.5 ohm, 1 nH (the benches' supply network) --> core: 2.4 pF, and 10 pF with 7 ohm, on VCC
EN, CLK o--> wake_timer --> READY    EN --> level shifter --> bias switches and clamps (VCC domain)
```

The core (T1 to T4, both biases, the power-down switches and the supply decoupling) is drawn by `layout/core.py`, which reads every device's size and nets from the circuit files, and is simulated from its extracted netlist. The extraction gives capacitance only, so the script also estimates the inductance of every RF route it draws and writes it to `circuits/routes.sp`. The top places those routes as inductors between the core's pins and the port blocks, and the bench module inserts the route from the T3/T4 bases to each of their tie plates into the extracted netlist that signoff hands every bench. The IF port, the LO splitter, the common-mode trap and the output balun stay schematic blocks, and every inductor, line and transformer is a lumped model with a Q of 15 outside the drawn core. Every bench feeds VCC and VDDL through a stated supply network (0.5 ohm and 1 nH each), against which the core's decoupling is sized. The out leads are the first part of the balun's primary.

![Drawn core](doc/core_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| IFP, IFN | in | 2 GHz, -20 dBm available | 50 ohm each leg, AC-coupled on chip |
| LO | in | 140 GHz, 4 dBm available | single-ended, 50 ohm, DC-blocked on chip |
| RF | out | 138 GHz (f_LO - f_IF) | single-ended into 50 ohm |
| EN | in | 1.2 V CMOS, from a logic gate, with edges as sharp as the benches' 75 ps | high runs the macro, low powers it down and clears the timer. EN is held low until VCC and VDDL are up, because the timer has no power-on reset and EN low is what clears it. |
| CLK | in | 1.2 V CMOS, 200 MHz | wake-up timer clock, may stop while EN is low |
| READY | out | 1.2 V CMOS | asserted on the third CLK edge after EN rises, 10 to 15 ns after it |
| VCC | supply | 2.4 to 2.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| GND | supply | 0 V | |

The [datasheet](doc/datasheet.md) gives the operating conditions, the port matches, the wake-up timing, the behavioural model and plots of the main curves.

## Results

Every figure below comes from one CI run, `.ci/run` of commit 775cfe4 in a clean clone with an empty HOME on this machine, which ran `signoff run` on both configurations and ended SIGNOFF PASS on each. The core in every bench is the netlist extracted from its drawn layout (capacitance only), with the estimated routes of `circuits/routes.sp` at its pins and between its tie plates and the T3/T4 bases. The port blocks are schematic with their lumped passives at a Q of 15. The bias loop's margin stays on the schematic, and the model's rows are figures of the fitted Verilog-A model, as the table says. signoff's own table marks every row of `signoff/upconverter.toml` "on the schematic", because that configuration is of kind models, but the cells.spice of each run holds the extracted core. Runs made outside CI are in [Recorded runs](doc/runs.md).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain at 138 GHz, IF -20 dBm, LO 4 dBm | at least 3 dB at tt, 0 dB at every corner | 6.98 dB | 5.97 dB | 7.33 dB | extracted | met |
| Image at 142 GHz at the RF port (wanted tone at 138 GHz) | | -13.6 dBm (-13.0 dBm) | -15.0 dBm (-14.0 dBm) | -12.6 dBm (-12.7 dBm) | extracted | double sideband |
| LO at the RF port, worst of 20 mismatch samples | at most -25 dBm | -34.4 dBm | -34.1 dBm | -29.9 dBm | extracted | met |
| LO at the RF port, no mismatch | | -44.1 dBm | -41.6 dBm | -37.9 dBm | extracted | |
| LO at the RF port, no mismatch, balun 0.5 dB and 5 deg out of balance (project row) | at most -35 dBm | -43.2 dBm | -40.1 dBm | -37.5 dBm | extracted | met |
| DC power with the LO applied | at most 60 mW at tt | 38.8 mW | 33.7 mW | 43.8 mW | extracted | met |
| Output 1-dB compression point | at least -6 dBm | -0.46 dBm | -2.90 dBm | 1.84 dBm | extracted | met |
| RF 3-dB band (IF 2 GHz, LO swept) | at least 20 GHz, holding 140 GHz | 126.9 to 149.8 GHz | | | extracted | met |
| Wake-up, EN to gain within 1 dB | at most 20 ns at ss_cold | 5.25 ns | 6.00 ns | 4.75 ns | extracted | met |
| READY after the gain settled, EN just before a CLK edge | at least 0 ns | 4.92 ns | 4.20 ns | 5.40 ns | extracted | met |
| EN to READY, EN just after a CLK edge (project row) | at most 20 ns | 15.05 ns | 15.08 ns | 15.03 ns | extracted | met |
| Power-down current at 85 C, clock stopped, LO and IF on | at most 2 uA | 0.039 uA | 0.055 uA | 0.027 uA | extracted | met |
| Largest T1/T2 and reference VCE, wake-up | at most 1.6 V | 1.02 V | 0.92 V | 1.12 V | extracted | met |
| Largest T1/T2 and reference VCE, IF drive sweep | at most 1.6 V | 1.17 V | 1.03 V | 1.33 V | extracted | met |
| Bias loop phase margin | at least 45 deg | 66.7 deg | 63.9 deg | 69.3 deg | schematic (the loop opens inside the core) | met |
| Model gain less the transistors', largest of three drives | at most 1 dB | 0.052 dB | 0.044 dB | 0.158 dB | model against extracted | met |
| OIP3, 100 MHz tone spacing (stretch) | at least 4 dBm | 11.4 dBm | 8.6 dBm | 12.6 dBm | model | met, stretch |
| Model output 1-dB compression point (project row) | at least -6 dBm at tt | 1.48 dBm | | | model | met |
| Remixing gain over the IF-trapped copy (stretch) | at least 4 dB | 0.79 dB | | | extracted | missed, stretch |
| IF, LO and RF port reflection (project rows) | at most -10 dB | -10.7, -15.1, -18.7 dB | | | extracted | met |
| Timer bench failures, reset unknowns | 0 | 0, 0 | | | RTL in Icarus | met |
| Timer setup and hold slack at the slow corner, 5 % derate | at least 0 ns | 3.21, 0.38 ns | | | OpenROAD, routed | met |
| Timer setup and hold slack at the fast corner, 5 % derate | at least 0 ns | 3.61, 0.13 ns | | | OpenROAD, routed | met |
| Timer routing violations | 0 | 0 | | | OpenROAD, routed | met |
| Smallest common-mode emitter resistance of T3/T4, 1 to 400 GHz, tie route as estimated (project row) | at least 0 ohm | 4.57 ohm | 5.01 ohm | 4.16 ohm | extracted | met |
| The same with the tie route doubled (project row) | at least 0 ohm | 4.62 ohm | 5.06 ohm | 4.19 ohm | extracted | met |
| Common-mode loop resistance at series resonance (project row) | at least 0 ohm | 14.4 ohm | 14.7 ohm | 13.9 ohm | extracted | met |
| Common-mode ringing 0.3 ns after a kick at the emitters, against the first 0.14 ns (project row) | at most -20 dB | -47.7 dB | -44.2 dB | -40.4 dB | extracted | met |
| Largest vcas, power-down through wake-up (project row) | at most 1.9 V | 1.59 V | 1.56 V | 1.63 V | extracted | met |
| Tie swing at the LO, peak to peak | | 0.062 V | 0.061 V | 0.067 V | extracted | |
| Largest forward base-collector voltage of T1/T2 | | 0.41 V | 0.54 V | 0.26 V | extracted | |

The gain row of the drawn core's own configuration (cg_core, at least 3 dB at tt with the core extracted) reads 6.98 dB in the same run, where DRC finds no error and LVS matches. The macro is a double-sideband upconverter, so the RF port carries the 142 GHz image about as strongly as the wanted tone. The power-down current is resolved only to a few nA ([Recorded runs](doc/runs.md)). The model meets the transistors by construction at two of its three drives, and the third, kept out of its fit, is the real test (see the datasheet). The figures of the same commit on ideal supplies, and of the core before the supply network and the trap, stand beside these in [Recorded runs](doc/runs.md) (Supply network, common-mode trap and thermal presets, and The core redrawn for 140 GHz).

## Running it

The main job is the conversion bench at the typical corner:

```
make conv
```

The tests, which CI runs through `.ci/run`, are:

```
make test
```

`make test` runs the Python tests, then `signoff run` on both configurations, then the datasheet plots into build/plots. `signoff/core.toml` holds DRC, LVS and extraction of the drawn core, the cg_core row on the extracted core, and the drawing fault. `signoff/upconverter.toml` holds every bench at every corner with the mismatch samples, the model, the timer's bench, reset test and flow, and three planted faults. Any single bench runs at one corner with `make bench BENCH=wake CORNER=ss_cold`. `make gds` builds the core's layout into build/gds/core.gds, regenerates `circuits/routes.sp` and prints the route and current-density report, and `make layout-png` redraws its picture. `make model` compiles the Verilog-A model, `make flow` runs the timer through OpenROAD into build/flow, and `make plots` redraws the datasheet's plots from the curves that the last signoff run wrote. `make crossings` runs the benches at the crossings of the specification's ranges, outside CI.

The benches are conv (conversion at the standard drive), imbalance, compress, sweep, trap, ports, wake, pdn, model, loop, cascode, kick, timer and flow. [Recorded runs](doc/runs.md) describes each, with its CPU time. Every bench that drives the macro at its ports takes its sources, loads and supply network from `benches/stimulus.sp`, and every bench driver runs ngspice through `benches/bench.py`, which stops a run at once if the timer's Icarus image does not load and places the tie routes in the extracted core before every run.

The `.ci/run` of commit 775cfe4, in a clean clone with an empty HOME, took 11.3 minutes of wall time on eight cores and 60.8 CPU minutes (59.3 user and 1.5 system, from `time .ci/run`), within the 200 CPU minutes that we hold it to, so that a two-core machine finishes within two hours. The same run of ccd4e80, the redrawn core before the supply network, the trap and the new presets, took 10.9 minutes and 59.3 CPU minutes just before it on the same machine. The benches printed 54.4 CPU minutes in the run of 775cfe4 and 54.0 in that of ccd4e80, so this step adds 1.5 CPU minutes to the whole run, within the spread from one run to the next. The same sources took from 58 to 80 CPU minutes on this machine in earlier runs, and machines of this kind differ more: 1c299ff took 165.8 CPU minutes on another one. signoff starts the runs in the order of the locked rows, which list the longest benches first, and runs the planted faults last. The CPU time of each bench and of earlier CI runs is in [Recorded runs](doc/runs.md).

The project needs these tools, all present on the team's machines:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, which runs the benches, DRC, LVS and extraction and judges every row against the locked limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means every miss is on the pending list. |
| ngspice 45 with XSPICE, d_cosim and OSDI | every circuit simulation and the model |
| Icarus Verilog 13 | the wake-up timer's RTL inside ngspice, its own bench and its reset test |
| OpenVAF | compiles the Verilog-A model |
| OpenROAD flow scripts under FLOW_HOME, with Yosys and OpenROAD | the timer's synthesis, placement, routing and timing |
| IHP SG13G2 kit under PDK_ROOT | npn13G2, sg13_lv, sg13_hv, rppd and cap_cmim models, the npn13G2 cell, the KLayout PCells and the standard cells |
| KLayout | the kit's PCells for the drawn core, and its picture |
| Python 3 with numpy, pytest, gdstk and matplotlib | tone extraction, bench drivers, the model fit, the layout script, plots and tests (CI installs the packages) |

## Open items

Everything not met is listed in `signoff/pending`, which CI prints after the sign-off. Two items remain. The remixing stretch row is missed (0.79 dB against 4 dB), and three recorded attempts on the interstage line showed it out of reach at these sizes. The project's port rows hold at tt, but with the trap and the retuned balun the IF match reads -9.8 dB at ss_cold and the LO match -7.9 dB at ff_hot, and the crossings, where the earlier core missed too, have not been repeated on the redrawn core. The headroom at the cold corner, the enable path's lag and the ports at every corner (design review findings E5, E7, E12 and E13) come in the next step. The LO leak of the chosen design depends most on the 20 pH estimated for the lead from the balun's centre tap to the emitter ground ([Recorded runs](doc/runs.md), Common-mode trap), which the EM runs of the passives must check. The four planted faults are caught: the second LO splitter capacitor landing on the wrong base (cg_typ), the column lines of both arrays drawn one row short (LVS of the core), the output match capacitor drawn with a tenth of its side, so a hundredth of its capacitance (the model's 1-dB compression point), and the timer's second synchroniser flop loaded with a constant (the timer bench).

## Folders

| Folder | Holds |
|---|---|
| circuits | the blocks as SPICE subcircuits, the top with its port blocks and interstage lines, the lumped passives and the generated route inductances |
| layout | the drawn core's script, its readers of the circuit files and of the route formula, and the script of its picture |
| benches | the testbench decks, their drivers, the shared stimulus and the shared bench module |
| rtl | the wake-up timer |
| model | the Verilog-A model and its [equations](model/README.md) |
| flow | the timer through the OpenROAD flow scripts |
| signoff | both configurations, the locked limits and the pending list |
| studies | the crossings and the mismatch split, run outside CI |
| tools | tone extraction, the model fit, the datasheet plots, the unit tables and the flow report |
| tests | the Python tests and the planted faults |
| doc | the [datasheet](doc/datasheet.md), the [design review findings](doc/design_review.rst), the [design failures](doc/failures.md), the [recorded runs](doc/runs.md), the plots and the [npn13G2 unit tables](doc/tables/README.md) |
