Rudnel model fit: oscillator impulse sensitivity from charge kicks into outp, its vctrl load and div2's delay
@INCLUDES@

.param cm0=0.45 tail0=0.86

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* bias at the pump's reset code, the pump's diode input as load of iref_cp
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xcpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* band 7 (0111) from logic levels
rb0 band0 vddl 1k
rb1 band1 vddl 1k
rb2 band2 vddl 1k
rb3 band3 0 1k

* vctrl from a stiff source, so that its current reads the varactors' charge; the last
* @RAMP_V@ V step of it, after the kicks, gives the oscillator's load on vctrl
vctrl vctrl 0 pwl(0 @VCTRL@ @RAMP_START@ @VCTRL@ @RAMP_END@ @VCTRL_HIGH@)

xvco vctrl band0 band1 band2 band3 vbp_vco outp outn vdda 0 vco
xcoil outp outn 0 coil
cwtank_p outp 0 4f
cwtank_n outn 0 4f
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp_vco 0 10f
xdiv2 outp outn ib_div2 ck2 vdda 0 div2
xobuf ck2 clk_out vdda 0 obuf
cout clk_out 0 200f
* mmd and counter clock inputs, load estimate
cck2 ck2 0 20f

* charge kicks into outp: @KICKS@ triangles of @KICK_Q@ C, 10 ps wide, written by the script
ikick 0 outp pwl(@KICK_PWL@)

.ic v(outp)={cm0+0.02} v(outn)={cm0-0.02} v(xvco.tail)={tail0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* probe at the start voltage for the running state, kicks and ramp held off by the start time
tran 5p 3.5n 1.5n 5p
let cm_run = mean(v(outp) + v(outn)) / 2
let tail_run = mean(v(xvco.tail))
alterparam cm0=$&cm_run
alterparam tail0=$&tail_run
destroy all
reset
tran 2p @TSTOP@ 0 5p
let vout = v(outp) - v(outn)
let ivctrl = -i(vctrl)
wrdata isf.dat vout v(outp) v(outn) v(vctrl) ivctrl v(ck2)
rusage everything
.endc
.end
