* Rudnel 7-bit digital-to-time converter

* Two equal stages, each with the whole binary bank on its own R1 C node, so every code
* bit lands on identical nodes and the two halves add linearly. Both loaded nodes rise with
* in, so on the timed edge no floating plate is pushed below ground.
* Change the code only while ref is low. A step that connects caps to a node sitting high
* can pull it through the sense threshold and put an extra rising edge on out (seen at ss
* for 0 to 127 with refd high; clean at the falling edge of ref and after it).
* Each cell grounds its three large plates for 1.5 to 2.3 ns after its input falls, so a bit
* turned off while a load was still clearing leaves no charge that a later edge would feel.
.subckt dtc in out code0 code1 code2 code3 code4 code5 code6 vdda vssa
xfirst in half code0 code1 code2 code3 code4 code5 code6 vdda vssa dtc_cell
xsecond half out code0 code1 code2 code3 code4 code5 code6 vdda vssa dtc_cell
.ends dtc
