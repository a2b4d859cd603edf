* varactor_dsb.sp   D=S=B varactor admittance at one corner
*
* incphase characterise fills in the fields between @ signs in the run folder's copy.
* Each instance is one finger of an array, with its share of the array's
* diffusion, because the kit's RF model lumps the gate resistance of all
* fingers of one device. The array's admittance is the finger count times
* that of one instance.

.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@

* tuning source and one ammeter per finger
Vtune  g  0  dc 0  ac 1
@INSTANCES@

* reference series RC, index 0, checks the sense of the figures
Vm0    g      gref0  dc 0  ac 0
Rref0  gref0  nref0  @REF_R@
Cref0  nref0  0      @REF_C@

.control
foreach vt @VOLTAGES@
  alter vtune dc = $vt
  ac lin 1 @FREQ@ @FREQ@
  foreach k @INDEXES@
    let yr = real(i(vm$k))
    let yi = imag(i(vm$k))
    echo "ROW $k $vt $&yr $&yi"
  end
  destroy all
end
quit
.endc

.end
