* Class-B base bias for T1/T2: cascoded beta-helper mirror, fast charge, power-down

* Mirror with its helper base brought out, so the loop bench can open it
.subckt beta_mirror ref helper vbias vcas en_hb vcc gnd

* Reference current
xmpref vcc en_hb top vcc sg13_hv_pmos w=8u l=0.45u ng=4 as=1.6p ad=1.36p ps=11.2u pd=8.4u $ about 0.8 kohm on, small beside rref
xrref top ref gnd rppd w=1u l=22u $ 5.6 kohm and the switch set 150 uA with ref near 1.55 V

* Reference pair, the cascode holds the reference at the T1/T2 collector voltage
xqref0 mid vbias gnd gnd npn13G2 Nx=1 $ two units at 75 uA each, the idle density of T1/T2 (16 units at 1.1 mA)
xqref1 mid vbias gnd gnd npn13G2 Nx=1
xqcas ref vcas mid gnd npn13G2 Nx=1 $ one unit, runs like T3 under the same vcas

* Beta helper
xqhelp vcc helper vbias gnd npn13G2 Nx=1 $ sources the T1/T2 base current, about 30 uA at beta 500 with the LO on
xrbleed vbias gnd gnd rppd w=0.5u l=24u $ 12 kohm, 65 uA keeps the helper biased at idle
xcvb vbias gnd cap_cmim w=26u l=26u $ 1 pF, the loop's second pole and the IF return
xcref ref gnd cap_cmim w=5.7u l=5.7u $ 50 fF makes ref the dominant pole, 67 deg margin at ss_cold with the LO on

* Power-down clamps
xmnvb vbias en_hb gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the T1/T2 bases at ground
xmnref ref en_hb gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps leakage from lifting the helper

.ends beta_mirror


* EN level shifter, fast charge and mirror
.subckt base_bias en vbias vcas en_h en_hb vcc vddl gnd

* EN complement in the logic domain
xmnen enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum-size inverter
xmpen enb en vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level shifter to VCC
xmnls1 lsb en gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=0.9p ad=0.76p ps=6.6u pd=4.4u $ wide, its gate sees only 1.08 V at ss_cold
xmnls2 ls enb gnd gnd sg13_hv_nmos w=4u l=0.45u ng=2 as=0.9p ad=0.76p ps=6.6u pd=4.4u
xmpls1 lsb ls vcc vcc sg13_hv_pmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow so the NMOS wins
xmpls2 ls lsb vcc vcc sg13_hv_pmos w=0.5u l=0.9u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Buffers for en_hb and en_h
xmnb1 en_hb ls gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the switch gates, a few 10 fF
xmpb1 en_hb ls vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb2 en_h en_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb2 en_h en_hb vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Fast charge of the helper base, timed by rft and cft
xrft en_h ft gnd rppd w=0.5u l=40u $ 20 kohm with cft gives a pulse near 1 ns
xcft ft gnd cap_cmim w=5.7u l=5.7u $ 50 fF
xmnft ft en_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the timing node while EN is low, so a short gap re-arms the pulse
xmpfc1 vcc en_hb fc1 vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ off in power-down
xmpfc2 fc1 ft fc2 vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ on until ft passes VCC less one threshold
xrfc fc2 ref gnd rppd w=1u l=8u $ 2.1 kohm, about 0.4 mA into the reference node

xmirror ref ref vbias vcas en_hb vcc gnd beta_mirror

.ends base_bias
