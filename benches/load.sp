* ==========================================================================
* load.sp   Reflection of the reflective load at 60 GHz over VT
* ==========================================================================
* The post script benches/load.tcl turns the GAMMA lines into the figures.
* A 1 V source behind z0 drives P, so Gamma = 2 V(p) - 1, and holds P at
* 0 V so that C1 sees VGS = VT. The control script alters Vtune from 0 V
* to vdd in 20 mV steps, the states of the sparam bench.

.param vdd = 1.2
.param z0  = 50

* Load and its reference port
Xload   p vt 0  rtps_load
Vdrive  drive 0  dc 0  ac 1
Rport   drive p  {z0}
Vtune   vt 0  dc {vdd}

* One line per state: GAMMA vt re im
.control
op
setplot const
let top = op1.v(vt)
let count = floor(top / 0.02 + 0.5)
let index = 0
while index <= count
  let volts = index * 0.02
  alter vtune dc = $&volts
  ac lin 1 60e9 60e9
  let gamma = 2 * v(p) - 1
  let re = real(gamma)
  let im = imag(gamma)
  echo "GAMMA $&volts $&re $&im"
  destroy all
  let index = index + 1
end
quit
.endc

.end
