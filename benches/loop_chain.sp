Rudnel loop fit: oscillator, dividers and accumulator on transistors, band @BAND@
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xcpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
@BANDPINS@
* counter parked, as outside band search
rfcnt_en fcnt_en 0 1k
rfcnt_clr fcnt_clr 0 1k

@VCTRL_DRIVE@
xvco vctrl band0 band1 band2 band3 vbp_vco outp outn vdda 0 vco
xcoil outp outn 0 coil
* tank wire loads, as in the analog top (spice/rudnel.spice): 2 fF across the tank is 0.15 %
cwtank_p outp 0 4f
cwtank_n outn 0 4f
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp_vco 0 10f
xdiv2 outp outn ib_div2 ck2 vdda 0 div2
xobuf ck2 clk_out vdda 0 obuf
cout clk_out 0 200f
xmmd ck2 mod div vdda 0 mmd
xfcnt ck2 fcnt_en fcnt_clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdda 0 fcnt
* wire load estimates, as in the top
cwck2 ck2 0 12f
cwdiv div 0 15f

* div loads: the PFD (held off) and the BBPD, whose clock stays low here
rpfd_en pfd_en 0 1k
xpfd refd div pfd_en up upb dn dnb vdda 0 pfd
xbbpd div refd late vdda 0 bbpd
rrefd refd 0 1k
xlate late_n late vddl 0 sg13g2_inv_1
* the logic's div clock pin
xdivin div_n div vddl 0 sg13g2_inv_1

* the accumulator, clocked by div, drives mod through an inverting kit cell
adiv [div] [div_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* no reference here: the code pins stay at their reset value, only mod is used
aref refoff low
.model low d_pulldown
alogic [div_d refoff] [mod_n c6 c5 c4 c3 c2 c1 c0] logic
.model logic d_cosim simulation="ivlng" sim_args=["./lock_logic.vvp"] delay=1e-12
adrive [mod_n] [mod_a] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xmoddrv mod mod_a vddl 0 sg13g2_inv_1

* the tank starts from the warm state of the oscillator at this control voltage
@TANK_IC@

* the 2/3 cells' third stages held for the operating point only, as in the mmd bench: ck2 rests
* at div2's trip point, so the cells' clocked nodes hang on leakage and gmin stepping failed at tt
* and ss; a .nodeset of them did not help. The second cell high and the others low is the state
* source stepping found on the top deck at tt and ff, where div then starts as it did
* (doc/failures.md)
.ic v(xmmd.x0.xa)=0 v(xmmd.x0.xb)=0 v(xmmd.x0.xm)=0
.ic v(xmmd.x1.xa)={vdd} v(xmmd.x1.xb)={vdd} v(xmmd.x1.xm)={vdd}
.ic v(xmmd.x2.xa)=0 v(xmmd.x2.xb)=0 v(xmmd.x2.xm)=0

.control
set xtrtol=7
save v(outp) v(outn) v(ck2) v(div) v(mod) v(vctrl) i(vctrl)
tran 1p @TSTOP@ 0 5p
rusage
set wr_singlescale
set wr_vecnames
wrdata @NAME@.txt v(outp) v(outn) v(ck2) v(div) v(mod) v(vctrl) i(vctrl)
.endc
.end
