# D-band upconverter macro

This is a hard macro for a 130 to 150 GHz backhaul transmitter on IHP SG13G2. It upconverts a 2 GHz differential IF to 138 GHz with a 140 GHz LO, using a balanced double-mixing cascode of npn13G2 HBTs. The IF and the LO both drive the bases of the common-emitter pair T1/T2, and the common-base pair T3/T4 mixes what it receives at its emitters a second time. The LO arrives at both bases in phase and the IF in antiphase, so the wanted product is differential at the collectors and the LO is common mode there. An output balun turns the differential RF into a single-ended 50 ohm port. Its centre tap returns the common-mode LO through a series resonance, so the LO stays off the secondary. The macro powers down between TDD bursts, and a wake-up timer raises READY a fixed number of clock cycles after EN.

```
              if_port                     core (drawn)                                   output_balun
IFP o--||--+--RM--L--+--L--o base_p  T1 coll_p --line-- emit_p T3 out_p --+
IFN o--||--+--RM--L--+--L--o base_n  T2 coll_n --line-- emit_n T4 out_n --+== balun == C == o RF
           vbias     C               T3/T4 bases tied, 600 fF at the tie        centre tap: 444 fF to GND,
LO  o--C--+--C--o base_p             tie --20 pH route-- vcas, C4 + 20 ohm       200 pH feed from VCC
          L  +--C--o base_n          lo_splitter: C-L-C high-pass, last C split per base
EN, CLK o--> wake_timer --> READY    EN --> level shifter --> bias switches and clamps (VCC domain)
```

The core (T1 to T4, both biases, the power-down switches and the supply decoupling) is drawn by `layout/core.py` and simulated from its extracted netlist. The IF port, the LO splitter and the output balun stay schematic blocks, and every inductor, line and transformer, the tie's 20 pH route included, is a lumped model with a Q of 15 outside the drawn core.

![Drawn core](doc/core_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| IFP, IFN | in | 2 GHz, -20 dBm available | 50 ohm each leg, AC-coupled on chip |
| LO | in | 140 GHz, 4 dBm available | single-ended, 50 ohm, DC-blocked on chip |
| RF | out | 138 GHz (f_LO - f_IF) | single-ended into 50 ohm |
| EN | in | 1.2 V CMOS | high runs the macro, low powers it down and clears the timer |
| CLK | in | 1.2 V CMOS, 200 MHz | wake-up timer clock, may stop while EN is low |
| READY | out | 1.2 V CMOS | asserted 25 to 30 ns after EN rises, once the gain has settled |
| VCC | supply | 2.4 to 2.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| GND | supply | 0 V | |

## Results

Every figure below comes from one CI run (`.ci/run` of commit 4d2134d in a clean clone on this machine), which ran `signoff run` on both configurations. The core in every bench is the netlist extracted from its drawn layout (capacitance only), and the port blocks are schematic with their lumped passives at a Q of 15. One figure, the bias loop's margin, stays on the schematic, as the table says. signoff's own table marks every row of `signoff/upconverter.toml` "on the schematic", because that configuration is of kind models, but the cells.spice of each run holds the extracted core. Runs made outside CI are in [Recorded runs](doc/runs.md).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain at 138 GHz, IF -20 dBm, LO 4 dBm | at least 3 dB at tt, 0 dB at every corner | 7.67 dB | 7.23 dB | 8.01 dB | extracted | met |
| Image at 142 GHz at the RF port (wanted tone at 138 GHz) | | -12.6 dBm (-12.3 dBm) | -13.3 dBm (-12.8 dBm) | -11.9 dBm (-12.0 dBm) | extracted | double sideband |
| LO at the RF port, worst of 20 mismatch samples | at most -25 dBm | -28.5 dBm | -30.9 dBm | -26.3 dBm | extracted | met |
| LO at the RF port, no mismatch | | -49.3 dBm | -52.5 dBm | -45.1 dBm | extracted | |
| DC power with the LO applied | at most 60 mW at tt | 37.4 mW | 31.5 mW | 46.4 mW | extracted | met |
| Output 1-dB compression point | at least -6 dBm | -0.74 dBm | -2.85 dBm | +1.31 dBm | extracted | met |
| RF 3-dB band (IF 2 GHz, LO swept) | at least 20 GHz, holding 140 GHz | 118.5 to 158.4 GHz | | | extracted | met |
| Wake-up, EN to gain within 1 dB | at most 20 ns at ss_cold | 5.5 ns | 6.25 ns | 4.75 ns | extracted | met |
| READY after the gain settled, worst burst | at least 0 ns | 19.7 ns | 18.9 ns | 20.4 ns | extracted | met |
| Power-down current at 85 C, clock stopped, LO and IF on | at most 2 uA | 15 nA | 20 nA | 11 nA | extracted | met |
| Largest T1/T2 and reference VCE, wake-up | at most 1.6 V | 1.12 V | 1.00 V | 1.27 V | extracted | met |
| Largest T1/T2 and reference VCE, IF drive sweep | at most 1.6 V | 1.28 V | 1.10 V | 1.49 V | extracted | met |
| Bias loop phase margin | at least 45 deg | 70.2 deg | 66.8 deg | 73.5 deg | schematic (the loop opens inside the core) | met |
| Remixing gain over the IF-trapped copy (stretch) | at least 4 dB | 1.20 dB | | | extracted | missed, stretch |
| Smallest common-mode emitter resistance of T3/T4, 20 pH route (project row) | at least 0 ohm | 5.83 ohm | 6.42 ohm | 5.29 ohm | extracted | met |
| The same with the route at 40 pH (project row) | at least 0 ohm | 5.83 ohm | 6.42 ohm | 5.29 ohm | extracted | met |
| Common-mode loop resistance at series resonance, 20 pH route (project row) | at least 0 ohm | 15.9 ohm | 16.0 ohm | 15.7 ohm | extracted | met |
| Largest vcas, power-down through wake-up (project row) | at most 1.9 V | 1.62 V | 1.59 V | 1.65 V | extracted | met |
| Tie swing at the LO, peak to peak | | 0.080 V | 0.063 V | 0.102 V | extracted | |
| Largest forward base-collector voltage of T1/T2 | | 0.45 V | 0.56 V | 0.33 V | extracted | |

The gain row of the drawn core's own configuration (cg_core, at least 3 dB at tt with the core extracted) reads 7.67 dB in the same run, where DRC finds no error and LVS matches. The macro is a double-sideband upconverter, so the RF port carries the 142 GHz image about as strongly as the wanted tone. The power-down current is resolved only to a few nA ([Recorded runs](doc/runs.md)). OIP3, the model's agreement with the transistors, and the timer's bench, reset test and flow have no bench yet and are listed as open.

## Running it

The main job is the conversion bench at the typical corner:

```
make conv
```

The tests, which CI runs through `.ci/run`, are:

```
make test
```

`make test` runs the Python tests and then `signoff run` on both configurations: `signoff/core.toml` (DRC, LVS and extraction of the drawn core, the cg_core row on the extracted core, and the drawing fault) and `signoff/upconverter.toml` (every bench at every corner with the mismatch samples, and the circuit fault). `make gds` builds the core's layout into build/gds/core.gds, and `make layout-png` redraws its picture. Any single bench runs at one corner with `make bench BENCH=wake CORNER=ss_cold`.

The project needs these tools, all present on the team's machines:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, which runs the benches, DRC, LVS and extraction and judges every row against the locked limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means every miss is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | every circuit simulation |
| Icarus Verilog 13 | the wake-up timer's RTL inside ngspice |
| IHP SG13G2 kit under PDK_ROOT | npn13G2, sg13_lv, sg13_hv, rppd and cap_cmim models, the npn13G2 cell and the KLayout PCells |
| KLayout | the kit's PCells for the drawn core, and its picture |
| Python 3 with numpy, pytest and gdstk | tone extraction, bench drivers, the layout script and tests (CI installs the packages) |

## Benches

The limits are the specification's, copied unchanged into `signoff/upconverter.limits.toml` and `signoff/core.limits.toml`. `signoff/upconverter.toml` adds the benches, the cells and the project's own rows. Every bench that runs the core reaches it through its cell, so it simulates the netlist extracted from the drawn core. CPU times are for one corner at tt, as each command bench prints them ("# cpu") in the CI run quoted above. The plain decks (pdn, loop and cascode) print none, so their times are user plus system time of a `signoff sim` run at tt of the same sources.

| Bench | What it runs | Figures | CPU time |
|---|---|---|---|
| conv | IF -20 dBm, LO 4 dBm at 140 GHz, EN high, CLK running, thermal presets | cg_db, lo_dbm, image_dbm, pdc_mw, drift_db, tie_swing_v, vbc_fwd_max_v | 56 s |
| compress | conv's drive with the IF from -30 dBm up in 3 dB steps until the gain falls 1 dB | op1db_dbm, vce_ce_max_v | 9.0 min |
| sweep | ten LO frequencies from 116 to 170 GHz, tt only | bw_ghz, band_low_ghz, band_high_ghz | 10.8 min |
| trap | conv on the macro and on a copy with a 2 GHz trap at each interstage node, tt only | remix_gain_db | 2.0 min |
| wake | a settled run for the final gain, then operation, 9.7 ns of power-down and two bursts 2 ns apart with the timer acting, gain in 0.5 ns windows stepped by 0.25 ns | t_wake_ns, ready_margin_ns, vce_ce_max_v, vcas_max_v | 8.0 min |
| pdn | EN falls from operation, 2 ms of power-down with the RF off, then 2.5 ns with the LO and IF on, at 85 C | idd_ua | 2.6 min |
| loop | beta-helper loop opened at the helper base, Middlebrook double injection, idle and LO-on bias | pm_deg | 6 s |
| cascode | common-mode impedance on both sides of the T3/T4 emitters, 20 pH and 40 pH routes, LO-on bias | emit_re_min_ohm, margin_ohm | 9 s |

That `.ci/run`, both configurations and the two planted faults included, took 24.1 minutes of wall time on eight cores and 151 CPU minutes (148.5 user and 2.6 system, from `time .ci/run`). A second clean-clone run, of commit 1a64012 (the same benches and circuits, docs aside), gave the same figures in 26.0 minutes and 167 CPU minutes (163.7 user and 2.8 system), with other work sharing the machine during part of it. The 63 conv runs are about 60 of those minutes. signoff starts the runs in the order of the locked rows, which list the longest benches first.

The steady-state benches (conv, compress, sweep and trap) run through `benches/steady.py`. Each point is two ngspice runs of the same deck. The first runs 0.6 ns with the LO and IF on, at a 0.2 ps step, and fits the warming of every HBT unit over one IF period. The second starts with each unit's thermal node preset to its settled rise, at a 0.1 ps step, and compares the gain in two 0.5 ns windows, 0.25 ns and 1.25 ns after the start. A drift above 0.05 dB voids the point's figures. That limit over 1 ns is a little stricter on the preset error than 0.1 dB over 2 ns, since a preset error decays with the units' 4.9 ns time constant. A point that drifts is run once more from the same presets with 1.25 ns of settling, which the strongest drive of compress needs, and voids if it still drifts. The IF starts 4.5 deg early so that its coupling capacitors start at their steady-state charge. Tones are read by `tools/tones.py` over whole periods of every tone.

The wake bench (`benches/wake.py`) takes the final gain from a settled run made the same way, then runs one transient with the timer acting in it: operation, 9.7 ns of power-down, a burst with EN rising 60 ps before a CLK edge, a 2 ns gap with CLK stopped, and a second burst. The LO runs from 1 ns before each EN rise to the end of that burst's gain trace, and is off in power-down and while the timer counts towards READY, so ngspice can take long steps there. Each trace must end with the gain held within 1 dB of the final gain for 1 ns, or the run repeats with longer traces. A run with the LO held on (`WAKE_LO_HELD=1`) read the first burst 0.25 ns slower at tt on the schematic, so the first burst's wake-up time can be one window step optimistic.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints with the sign-off. In short, the Verilog-A model, the timer's own bench, reset test and flow, and the model's and the logic's planted faults are not built yet, READY still comes later than it needs to, and the worst LO-leakage sample at ff_hot meets its limit but not the -27 dBm that we aim at. The two planted faults that are built are caught: the second LO splitter capacitor landing on the wrong base (cg_typ) and the column lines of both arrays drawn one row short (LVS of the core).

## Documents

- [Design review findings](doc/design_review.rst) keeps the review's failing cases with their fixes and the benches that cover them.
- [Design failures](doc/failures.md) lists each failure met during bring-up, with its cause and fix.
- [Recorded runs](doc/runs.md) holds the runs made outside CI (mismatch and its split by device group, the drawn core's parasitics, the crossings, step size, compression at ss_cold) and the CPU times.
- [npn13G2 unit tables](doc/tables/README.md) are the gm/IC and fT tables the HBTs were sized from.
