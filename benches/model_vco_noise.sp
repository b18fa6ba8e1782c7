Rudnel model fit: oscillator noise currents into the tank nodes, and their ISF-weighted sum, at bias points along its cycle
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* bias at the pump's reset code, the pump's diode input as load of iref_cp
rbias_en bias_en vddl 1k
ricp2 icp2 vddl 1k
ricp1 icp1 0 1k
ricp0 icp0 0 1k
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda 0 bias
xcpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* band 7 (0111) from logic levels, vctrl at the impulse run's voltage
rb0 band0 vddl 1k
rb1 band1 vddl 1k
rb2 band2 vddl 1k
rb3 band3 0 1k
vctrl vctrl 0 @VCTRL@

xvco vctrl band0 band1 band2 band3 vbp_vco outp outn vdda 0 vco
xcoil outp outn 0 coil
cwtank_p outp 0 4f
cwtank_n outn 0 4f
* the bias line to the oscillator, as in the analog top (spice/rudnel.spice)
cwvbp vbp_vco 0 10f
xdiv2 outp outn ib_div2 ck2 vdda 0 div2
xobuf ck2 clk_out vdda 0 obuf
cout clk_out 0 200f
cck2 ck2 0 20f

* the tank nodes held at one point of the running cycle, each through a noiseless 0.1 ohm whose
* voltage is the short-circuit noise current into that node
vhp hp 0 dc 0.4 ac 1
vhn hn 0 dc 0.4 ac 1
rhp hp outp 0.1 noisy=0
rhn hn outn 0.1 noisy=0
* the two currents weighted by the impulse sensitivity at the bias point and summed, noiseless:
* a device that reaches both nodes adds in amplitude here; gains set at each bias point
eweight_p weight_p 0 outp hp 1
eweight_n weighted weight_p outn hn 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@PHASE_RUNS@
rusage everything
.endc
.end
