* varactor_imos.sp   IMOS varactor two-port admittance at one corner
*
* incphase characterise fills in the fields between @ signs in the run folder's copy.
* Port 1 is the gate (node A of the load), port 2 the joined drain and
* source (port P), and the bulk is the grounded substrate. Each instance is
* one finger of an array, with its share of the array's diffusion, because
* the kit's RF model lumps the gate resistance of all fingers of one device.

.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@

* port sources and one ammeter per port and finger
Vtune  g   0  dc 0  ac 1
Vds    ds  0  dc 0  ac 0
@INSTANCES@

* reference series RC across the ports, index 0, checks the sense of the figures
Vmg0   g      g0     dc 0  ac 0
Vmd0   ds     d0     dc 0  ac 0
Rref0  g0     nref0  @REF_R@
Cref0  nref0  d0     @REF_C@

.control
foreach vt @VOLTAGES@
  alter vtune dc = $vt

  * port 1 driven: Y11 and Y21
  alter @vtune[acmag] = 1
  alter @vds[acmag] = 0
  ac lin 1 @FREQ@ @FREQ@
  foreach k @INDEXES@
    let y11r = real(i(vmg$k))
    let y11i = imag(i(vmg$k))
    let y21r = real(i(vmd$k))
    let y21i = imag(i(vmd$k))
    echo "ROW1 $k $vt $&y11r $&y11i $&y21r $&y21i"
  end
  destroy all

  * port 2 driven: Y12 and Y22
  alter @vtune[acmag] = 0
  alter @vds[acmag] = 1
  ac lin 1 @FREQ@ @FREQ@
  foreach k @INDEXES@
    let y12r = real(i(vmg$k))
    let y12i = imag(i(vmg$k))
    let y22r = real(i(vmd$k))
    let y22i = imag(i(vmd$k))
    echo "ROW2 $k $vt $&y12r $&y12i $&y22r $&y22i"
  end
  destroy all
end
quit
.endc

.end
