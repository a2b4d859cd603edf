* ==========================================================================
* sparam.sp   Pre-layout S-parameters of the phase shifter at one corner
* ==========================================================================
* incphase prelayout fills in the fields between @ signs in the run folder's copy.

.lib cornerMOSlv.lib mos_@PROCESS@
.lib cornerCAP.lib cap_@CAP@
.lib cornerRES.lib res_@RES@
.temp @TEMP@
.param rmetal = @RMETAL@

.include "@MODEL@"
.include "@SPIRALS@"
.include "@LOAD@"
.include "@RTPS@"

* Phase shifter between two ports of the sp analysis
Xrtps  in out vtune 0  rtps
Vin    in    0  dc 0  ac 1  portnum 1  z0 @Z0@
Vout   out   0  dc 0  ac 0  portnum 2  z0 @Z0@
Vtune  vtune 0  dc 0

* One line per state and frequency: SP vt f S11 S21 S22 (real, imaginary)
.control
foreach vt @VOLTAGES@
  alter vtune dc = $vt
  sp lin @POINTS@ @START@ @STOP@
  let k = 0
  while k < length(frequency)
    let f = real(frequency[k])
    let s11r = real(S_1_1[k])
    let s11i = imag(S_1_1[k])
    let s21r = real(S_2_1[k])
    let s21i = imag(S_2_1[k])
    let s22r = real(S_2_2[k])
    let s22i = imag(S_2_2[k])
    echo "SP $vt $&f $&s11r $&s11i $&s21r $&s21i $&s22r $&s22i"
    let k = k + 1
  end
  destroy all
end
quit
.endc

.end
