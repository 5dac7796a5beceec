* Cascode base voltage for T3/T4 and the mirror cascode

.subckt cascode_bias vcas en_h en_hb vcc gnd

* Divider over a diode, so the T1/T2 collector sits near 0.41 of VCC less one VBE at every corner
xmpsw vcc en_hb top vcc sg13_hv_pmos w=20u l=0.45u ng=10 as=3.74p ad=3.4p ps=26.8u pd=24u $ about 360 ohm on, counted in the upper arm
xrtop top vcas gnd rppd w=2u l=11.5u $ 1.5 kohm, with the switch 1.86 kohm
xrbot vcas dio gnd rppd w=2u l=10u $ 1.3 kohm, so vcas = VBE + 0.41 (VCC - VBE), 1.6 V at tt
xqdio dio dio bot gnd npn13G2 Nx=1 $ one unit near 0.45 mA, the current of one T3 unit, so its VBE tracks T3's
xmnbot bot en_h gnd gnd sg13_hv_nmos w=10u l=0.45u ng=4 as=1.87p ad=1.7p ps=13.4u pd=12u $ 180 ohm on, opens the divider in power-down
xmnpd vcas en_hb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds vcas at ground in power-down

.ends cascode_bias
