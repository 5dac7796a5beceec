* Wake-up timer, RTL in Icarus through d_cosim (build it with make rtl)

.subckt wake_timer clk en ready vddl gnd

* CLK and EN into the digital domain. A single 0.6 V threshold, mid-rail
* for the 1.08-1.32 V logic supply: no undefined band, since a 0->x->1
* input is two posedges in Verilog and would clock the flops twice.
aadc [%vd(clk gnd) %vd(en gnd)] [clk_d en_d] wt_adc
.model wt_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* The RTL. Pins follow its port order: inputs clk en, output ready.
* Place one instance per deck and run it once per ngspice session, because
* libvvp holds a single simulation. A second instance crashes ngspice, and a
* second run (or reset) leaves READY low.
* ngspice lowercases this path, so the image is opened from the run's working
* folder by its bare name. The bench drivers copy build/rtl/wake_timer.vvp there.
acosim [clk_d en_d] [ready_d] wt_rtl
.model wt_rtl d_cosim(simulation="ivlng" sim_args=["wake_timer.vvp"]
+ delay=10p)

* READY back to analog, into the buffer only (never straight to the port).
* 1.2 V high: at vddl = 1.32 V the first PMOS still sees only -0.12 V Vgs.
adac [ready_d] [%vd(ready_a gnd)] wt_dac
.model wt_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=10p t_fall=10p)

* Two-inverter buffer from vddl. L = 0.13u minimum for speed; drain and
* source areas use the kit's 0.34u single-finger diffusion length.
* inv1: small, it only has to drive inv2's gates (PMOS 2x for mobility)
xmn1 ready_b ready_a gnd  gnd  sg13_lv_nmos w=0.3u l=0.13u
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 ready_b ready_a vddl vddl sg13_lv_pmos w=0.6u l=0.13u
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
* inv2: ~3x inv1 (fanout 3), drives the READY load of a few fF fast
xmn2 ready ready_b gnd  gnd  sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 ready ready_b vddl vddl sg13_lv_pmos w=2u l=0.13u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Estimated wire loads
cw1 ready_b gnd 1f
cw2 ready gnd 2f

.ends wake_timer
