hyaxbandpa self-test through the sequencer, 0 dBm tester tone at 10 GHz
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param f0 = 10g
.param pin_dbm = 0
* available power of a source of peak EMF vs behind 50 ohm is vs^2 / 400
.param vs_peak = {sqrt(400 * 1e-3 * 10 ** (pin_dbm / 10))}

* tester settings, which meas/top_bench.py replaces with those of the corner's own trim
* (here the tt trim and the window for 1.2 V)
.param trim_v = 0.4764
.param vth_lo_v = 0.0705
.param vth_hi_v = 0.2340

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins

* tester tone and load
vrf rf_src 0 dc 0 sin(0 {vs_peak} {f0})
rrf rf_src rf_in 50
rload rf_out 0 50

* tester pins: test mode, reset held over the first clock edge, then start for the second
* (the co-simulator never sees the reset level that the run starts with, only edges)
vrst rst_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
xrst rst_src rst_n vdd_chip logic_buffer
vtm tm_src 0 {vdd}
xtm tm_src test_mode vdd_chip logic_buffer
vtx tx_src 0 0
xtx tx_src tx_on vdd_chip logic_buffer
vstart start_src 0 pwl(0 0 0.4n 0 0.45n {vdd})
xstart start_src start vdd_chip logic_buffer
vclk clk_src 0 pulse(0 {vdd} 0.1n 50p 50p 0.95n 2n)
xclk clk_src clk vdd_chip logic_buffer

* sequencer in Icarus; the bridges switch at vdd/2 with 50 ps edges instead of their 1 ns defaults
aseq_in [clk rst_n test_mode tx_on start cmp_out] [clk_d rst_d tm_d tx_d start_d cmp_d] seq_in
.model seq_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
aseq [clk_d rst_d tm_d tx_d start_d cmp_d] [drv_d pwr_d sel_d pass_d fail_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["selftest_sequencer.vvp"] delay=1p
aseq_out [drv_d pwr_d sel_d pass_d fail_d done_d] [drv_a pwr_a sel_a pass_a fail_a done_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* sequencer outputs through kit cells
xen_d drv_a en_drv vdd_chip logic_buffer
xen_p pwr_a en_pwr vdd_chip logic_buffer
xsel sel_a th_sel vdd_chip logic_buffer
xpass pass_a pass vdd_chip logic_buffer
xfail fail_a fail vdd_chip logic_buffer
xdone done_a done vdd_chip logic_buffer
cpass pass 0 20f
cfail fail 0 20f
cdone done 0 20f

* overrides the configuration's reltol=1e-4, with which one corner took over 20 minutes, and its
* gear integration: the trapezoidal rule follows the tone in about a third fewer steps
* (doc/notes/solver_settings.md compares the figures)
.option method=trap reltol=1e-3
.save v(rf_out) v(cmp_out) v(clk) v(xdut.det_half) v(pass) v(fail) v(done)

.control
set wr_singlescale
* d_cosim would lower trtol to 1 for the whole circuit; 7 keeps the step control of every other bench
set xtrtol=7
tran 10p 77.5n 0 10p
wrdata top_wave.txt v(rf_out) v(cmp_out) v(clk) v(xdut.det_half) v(pass) v(fail) v(done)
.endc
.end
