* Small netlist for the state hand-over: a pump, a bias and a two-cell DTC
.subckt cp up dn iref out vdda vssa
X0 out up psup vdda sg13_lv_pmos w=10u l=0.3u
X1 out dn nsdown vssa sg13_lv_nmos
+ w=10u l=0.5u
X2 iref vbn vssa rppd l=29u w=1u
C1 vbn vssa 3f
Rfloat0 net_7_4 0 1e15
.ends cp

.subckt bias en iref_cp vdda vssa
XM1 iref_cp en VBIAS vssa sg13_lv_nmos w=1u l=1u ; the mirror
XC1 vbias vssa cap_cmim w=6u l=6u
R1 vbias vdda 10k
.ends bias

.subckt cell in out vdda vssa
XR1 in load vssa rppd w=1u l=7.4u
C8 load vssa 3f m=1
XM7 out load vdda vdda sg13_lv_pmos w=24u l=0.13u
.ends cell

.subckt dtc in out vdda vssa
xfirst in half vdda vssa cell
xsecond half out vdda vssa cell
.ends dtc
