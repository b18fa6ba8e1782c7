Rudnel loop, @WHAT@: every block on transistors
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* 125 MHz reference, 200 ps edges; after the locked cycles every pulse may come early
vref ref_src 0 pwl(@REF_PWL@)
rsource ref_src ref_in 50
cpad ref_in 0 1p

rrx_en rx_en vddl 1k
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
rpre1 pre1 0 1k
rpre0 pre0 0 1k
rfcnt_en fcnt_en 0 1k
rfcnt_clr fcnt_clr 0 1k
@BANDPINS@
* PFD held off through the pre-roll, on at a falling reference edge (or never, for the lock-point fit)
ven en_src 0 pwl(0 0 @T_ENABLE@ 0 @T_ENABLE_END@ 1.2)
ren en_src pfd_en 1k

xtop ref_in clk_out ref div ck2 late q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ code0 code1 code2 code3 code4 code5 code6 mod pfd_en pre0 pre1 band0 band1 band2 band3
+ icp0 icp1 icp2 rx_en bias_en fcnt_en fcnt_clr vdda 0 rudnel
cout clk_out 0 200f
* the logic's inputs: reference and div clock pins, late capture, counter bits
xrefin ref_n ref vddl 0 sg13g2_inv_1
xdivin div_n div vddl 0 sg13g2_inv_1
xlate late_n late vddl 0 sg13g2_inv_1
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f

* the accumulator, clocked by div, its code moved on the falling reference edge, through
* inverting kit cells
adiv [div ref] [div_d ref_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
alogic [div_d ref_d] [mod_n c6 c5 c4 c3 c2 c1 c0] logic
.model logic d_cosim simulation="ivlng" sim_args=["./lock_logic.vvp"] delay=1e-12
adrive [mod_n c6 c5 c4 c3 c2 c1 c0] [mod_a c6a c5a c4a c3a c2a c1a c0a] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xmoddrv mod mod_a vddl 0 sg13g2_inv_1
xcode0 code0 c0a vddl 0 sg13g2_inv_1
xcode1 code1 c1a vddl 0 sg13g2_inv_1
xcode2 code2 c2a vddl 0 sg13g2_inv_1
xcode3 code3 c3a vddl 0 sg13g2_inv_1
xcode4 code4 c4a vddl 0 sg13g2_inv_1
xcode5 code5 c5a vddl 0 sg13g2_inv_1
xcode6 code6 c6a vddl 0 sg13g2_inv_1

* vctrl at its start level, the filter's v1 (and through R1 its big capacitor) where vctrl's mean
* sits once the tank has started (the varactors couple the tank's start into vctrl), the
* receiver's coupling at the clock's mean, and the oscillator from its warm state
.ic v(xtop.vctrl)=@VLOCK@ v(xtop.v1)=@VFILTER@ v(ref_in)=0.6

* 10 Gohm from every node to ground: the mmd's TSPC nodes float while its clock stands still at the
* operating point (and the extraction leaves each rppd body on a node of its own); at tt the shunt
* moves the tank 0.01 ppm and the DTC's delays 0.03 fs, and gmin stepping then finds the operating
* point at ff. A start from the tank alone whose operating point fails takes 1 Gohm in the start
* lines below, which come later and override it. Sparse, not KLU: with KLU the operating point at
* ss (125 C) failed outright, singular at an rppd's inner node of the bias, where the sparse
* solver's converges
.option rshunt=1e10

@TANK_IC@

* the 2/3 cells' third stages held for the operating point only, as in the mmd bench: ck2 rests
* at div2's trip point, so the cells' clocked nodes hang on leakage and gmin stepping failed at tt
* and ss; a .nodeset of them did not help. The second cell high and the others low is the state
* source stepping found on the top deck at tt and ff, where div then starts as it did
* (doc/failures.md)
.ic v(xtop.xmmd.x0.xa)=0 v(xtop.xmmd.x0.xb)=0 v(xtop.xmmd.x0.xm)=0
.ic v(xtop.xmmd.x1.xa)={vdd} v(xtop.xmmd.x1.xb)={vdd} v(xtop.xmmd.x1.xm)={vdd}
.ic v(xtop.xmmd.x2.xa)=0 v(xtop.xmmd.x2.xb)=0 v(xtop.xmmd.x2.xm)=0

* the pump, its bias and the DTC as a stand-in run held in lock left them at the quiet part of a
* cycle of the same residue phase (benches/loop_hold.py), or from their own operating point
@STATE_IC@

.control
set xtrtol=7
save v(xtop.outp) v(xtop.outn) v(xtop.refd) v(div) v(mod) v(xtop.vctrl) v(pfd_en) v(ref) v(late) i(vsupply) @METERS@
tran 1p @TSTOP@ 0 5p
rusage
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt v(xtop.outp) v(xtop.outn) v(xtop.refd) v(div) v(mod) v(xtop.vctrl) v(pfd_en) v(ref) v(late) i(vsupply) @METERS@
.endc
.end
