* Rudnel analog top: reference path, pump and filter, oscillator and dividers
* The logic drives code, mod, pfd_en, pre, band, icp and the enables; it reads ref, div, late and q.
.subckt rudnel ref_in clk_out ref div ck2 late q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ code0 code1 code2 code3 code4 code5 code6 mod pfd_en pre0 pre1 band0 band1 band2 band3
+ icp0 icp1 icp2 rx_en bias_en fcnt_en fcnt_clr vdda vssa

* reference path
xrx ref_in ref rx_en vdda vssa rx
xdtc ref refd code0 code1 code2 code3 code4 code5 code6 vdda vssa dtc
xpfd refd div pfd_en up upb dn dnb vdda vssa pfd
xbbpd div refd late vdda vssa bbpd

* pump, its bias and the filter
xbias bias_en icp0 icp1 icp2 iref_cp vbp_vco ib_div2 vdda vssa bias
xcp up upb dn dnb iref_cp v1 vdda vssa cp
xlf v1 vctrl pre0 pre1 vdda vssa lf

* oscillator, coil across the tank
xvco vctrl band0 band1 band2 band3 vbp_vco outp outn vdda vssa vco
xcoil outp outn vssa coil

* dividers and output
xdiv2 outp outn ib_div2 ck2 vdda vssa div2
xmmd ck2 mod div vdda vssa mmd
xobuf ck2 clk_out vdda vssa obuf
xfcnt ck2 fcnt_en fcnt_clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdda vssa fcnt

* wire load estimates between blocks, 1.5 fF per 10 um
cwref ref vssa 5f
cwrefd refd vssa 8f
cwdiv div vssa 15f
cwck2 ck2 vssa 12f
cwup up vssa 3f
cwupb upb vssa 3f
cwdn dn vssa 3f
cwdnb dnb vssa 3f
cwtank_p outp vssa 4f
cwtank_n outn vssa 4f
cwvbp vbp_vco vssa 10f
.ends rudnel
