Rudnel loop, @WHAT@: oscillator and dividers stood in, fitted at the corner
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* 125 MHz reference, 1.2 V, 200 ps edges behind 50 ohm and the pad; for a phase step the logic
* moves the source from these pulses to the stepped ones (the same, 100 ps later) at a rising edge
* of refd, while both are high (benches/standin/settle_logic.sv)
vplain ref_plain 0 pwl(@REF_PWL@)
vstepped ref_stepped 0 pwl(@STEPPED_PWL@)
bref ref_src 0 v = v(step_a) > 0.5 ? v(ref_stepped) : v(ref_plain)
rsource ref_src ref_in 50
cpad ref_in 0 1p

* static codes and enables, as the logic's output cells hold them
rrx_en rx_en vddl 1k
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
@PRESET@
rpre0 pre0 0 1k
ven en_src 0 pwl(0 0 @T_ENABLE@ 0 @T_ENABLE_END@ 1.2)
ren en_src pfd_en 1k

* blocks on transistors, wired as in the top
xrx ref_in ref rx_en vdda 0 rx
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc
xpfd refd div pfd_en up upb dn dnb vdda 0 pfd
xbbpd div refd late vdda 0 bbpd
xlate late_n late vddl 0 sg13g2_inv_1
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xcp up upb dn dnb iref_cp v1 vdda 0 cp
xlf v1 vctrl pre0 pre1 vdda 0 lf
* div2's diode input, as load of ib_div2
xdiv2diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
cwref ref 0 5f
cwrefd refd 0 8f
cwdiv div 0 15f
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f

* oscillator and div2 stood in by one phase integrator at ck2's rate, fitted to the transistor
* oscillator in band @BAND@; its time step lands just past the ck2 edge that ends a division
.model oscillator_fit oscillator f0=@F0@ v0=0.6 k1=@K1@ k2=@K2@ k3=@K3@
+ amplitude=@AMPLITUDE@ vcm=@VCM@ cvar=@CVAR@
vrun run 0 pwl(0 0 1f 1)
nosc vctrl ck2p ck2n last_a run 0 oscillator_fit

* 5 ps steps while the pump switches, so its charge a cycle is right with a 200 ps maximum step
nwatch up dn 0 pump_watch
.model pump_watch pumpwatch fine=5e-12 tau=50e-12
* 10 ps steps on the receiver's and DTC's ramps, from the pad's rise to refd's
nedge ref_in refd 0 edge_watch
.model edge_watch edgewatch fine=10e-12 vin=0.3 vout={vdd/2}

* time points within 1 ps of the rising crossings of refd and div, for the bridges below
nlandrefd refd 0 landing_edge
nlanddiv div 0 landing_edge
.model landing_edge landing vth={vdd/2}

* the 14/15 divider stood in by an XSPICE state machine, whose events roll back with the analog
* time steps; it reads mod at the ck2 edge that raises div (as the transistor mmd does), and its
* second output (last) marks the last state of each division for the landing above
* the bridge switches 1 uV below zero, so any sample past a falling crossing reads low, even one
* that a breakpoint of another source puts a few fs past it
ack2 [%vd(ck2p ck2n)] [ck2_d] crossing
.model crossing adc_bridge in_low=-1u in_high=-1u rise_delay=1e-12 fall_delay=1e-12
ammd [mod] ck2_d zero [div_m last] swallow
.model swallow d_state clk_delay=1e-12 reset_delay=1e-12 state_file="mmd.state" reset_state=@MMD_START@
* the transistor chain's oscillator to div delay, less the landing lead, the bridge, the state
* machine and the output driver (benches/loop_standin.py, standin_delay)
achain div_m div_n chain
.model chain d_buffer rise_delay=@MMD_DELAY@ fall_delay=@MMD_DELAY@
alast [last] [last_a] flag
rlast last_a 0 1meg
azero zero low
.model low d_pulldown

* accumulator and step trigger in Icarus, on the sensed div and refd edges
asense [div ref refd] [div_d ref_d refd_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
alogic [div_d ref_d refd_d] [mod c6 c5 c4 c3 c2 c1 c0 done step] logic
.model logic d_cosim simulation="ivlng" sim_args=["./@LOGIC@.vvp"] delay=1e-12
adrive [div_n c6 c5 c4 c3 c2 c1 c0] [div_a c6a c5a c4a c3a c2a c1a c0a] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
aflags [done step] [done_a step_a] flag
.model flag dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
rdone done_a 0 1meg
rstep step_a 0 1meg

* the logic's reference clock pin
xrefin ref_n ref vddl 0 sg13g2_inv_1

* the logic's output cells
* div through the last of the mmd's two output buffers (inverting), as the transistor mmd drives it
xdivdrv div_a div vdda 0 obuf
xcode0 code0 c0a vddl 0 sg13g2_inv_1
xcode1 code1 c1a vddl 0 sg13g2_inv_1
xcode2 code2 c2a vddl 0 sg13g2_inv_1
xcode3 code3 c3a vddl 0 sg13g2_inv_1
xcode4 code4 c4a vddl 0 sg13g2_inv_1
xcode5 code5 c5a vddl 0 sg13g2_inv_1
xcode6 code6 c6a vddl 0 sg13g2_inv_1

* the receiver's coupling capacitor starts charged to the clock's mean
.ic v(ref_in)=0.6 @IC@

* KLU: the same tank frequency and DTC delays as the sparse solver at tt, in 0.8 of the CPU
.option klu

.control
set xtrtol=7
save v(refd) v(div) v(vctrl) v(pfd_en) v(done_a) v(step_a)
stop when v(done_a) > 0.5
tran 1p @TSTOP@ 0 200p
rusage tranpoints accept rejected traniter trantime
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt v(refd) v(div) v(vctrl) v(pfd_en) v(done_a) v(step_a)
.endc
.end
