Rudnel model fit: noise currents into a DTC cell's RC node at instants along its timed edge
@INCLUDES@

vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}

* code 64 from logic levels
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k
rc5 code5 0 1k
rc6 code6 vddl 1k

* one cell, loaded by a second as in the DTC; both cells' instants are run on it in turn
xcell in out code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc_cell
xcellload out outload code0 code1 code2 code3 code4 code5 code6 vdda 0 dtc_cell

* the input and the clear and reset paths held at the edge's voltages from the kick run, so that
* M13 and the plate resets sit as off as on the timed edge; the RC node held through a noiseless
* 0.1 ohm whose voltage is the short-circuit noise current into it. The plates are left free.
vheld_in in 0 dc 0
vheld_clear xcell.clear 0 dc 0
vheld_reset xcell.reset 0 dc 0
vheld_dly xcell.dly 0 dc 0
vheld_load held_load 0 dc 0 ac 1
rheld_load held_load xcell.load 0.1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINT_RUNS@
rusage everything
.endc
.end
