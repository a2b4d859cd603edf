* ==========================================================================
* spiral_ac.sp   One inductor2 instance at one frequency
* ==========================================================================
* spiral.test fills in the fields between @ signs in the run folder's copy.

.include @LIBRARY@
.param rmetal = @RMETAL@
.temp @TEMP@

Vprobe la 0 dc 0 ac 1
X1 la 0 0 inductor2 w=@W@u s=@S@u d=@D@u nr_r=@TURNS@

.control
ac lin 1 @FREQ@ @FREQ@
let z = 1 / (-i(Vprobe))
print real(z) imag(z)
.endc
.end
