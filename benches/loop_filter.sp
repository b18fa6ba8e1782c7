Rudnel loop fit: the loop filter's resistors and capacitors alone, at the corner
@INCLUDES@

* each element of the filter cell between a probe source and ground
@ELEMENTS@

.control
set wr_singlescale
set wr_vecnames
op
@RESISTORS@
ac lin 1 1meg 1meg
@CAPACITORS@
rusage
.endc
.end
