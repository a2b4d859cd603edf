* ==========================================================================
* hybrid.sp   S-parameters of the lumped hybrid over 58-62 GHz
* ==========================================================================
* Ports 1 IN, 2 THROUGH, 3 COUPLED, 4 OUT (isolated), each 50 ohm. The
* figures are the worst over the band in 0.5 GHz steps; loss_db is one
* pass, -10 log10(|S21|^2 + |S31|^2), at 60 GHz. max(a, b) is written
* (a + b + |a - b|) / 2, which ngspice's vectors allow.


Xhybrid  in thr cpl out 0  rtps_hybrid
V1  in  0  dc 0  ac 1  portnum 1  z0 50
V2  thr 0  dc 0  ac 1  portnum 2  z0 50
V3  cpl 0  dc 0  ac 1  portnum 3  z0 50
V4  out 0  dc 0  ac 1  portnum 4  z0 50

.control
sp lin 9 58e9 62e9

* Return loss at every port
let rl1 = vecmax(db(S_1_1))
let rl2 = vecmax(db(S_2_2))
let rl3 = vecmax(db(S_3_3))
let rl4 = vecmax(db(S_4_4))
let rl12 = (rl1 + rl2 + abs(rl1 - rl2)) / 2
let rl34 = (rl3 + rl4 + abs(rl3 - rl4)) / 2
let rl_worst_db = (rl12 + rl34 + abs(rl12 - rl34)) / 2
let s11_worst_db = rl1
let s22_worst_db = rl2

* Isolation, IN to OUT and THROUGH to COUPLED
let iso1 = vecmax(db(S_4_1))
let iso2 = vecmax(db(S_3_2))
let isolation_db = (iso1 + iso2 + abs(iso1 - iso2)) / 2

* Amplitude and phase between THROUGH and COUPLED, driven from IN and OUT
let split1 = vecmax(abs(db(S_2_1) - db(S_3_1)))
let split4 = vecmax(abs(db(S_3_4) - db(S_2_4)))
let imbalance_db = (split1 + split4 + abs(split1 - split4)) / 2
let quad1 = 180 / pi * ph(S_2_1 / S_3_1)
let quad4 = 180 / pi * ph(S_3_4 / S_2_4)
let error1 = vecmax(abs(quad1 - 90))
let error4 = vecmax(abs(quad4 - 90))
let phase_error_deg = (error1 + error4 + abs(error1 - error4)) / 2
let phase_min_deg = vecmin(quad1)
let phase_max_deg = vecmax(quad1)

* Loss of one pass
let pass = -10 * log10(mag(S_2_1) ^ 2 + mag(S_3_1) ^ 2)
let loss_db = pass[4]
let loss_worst_db = vecmax(pass)

print rl_worst_db s11_worst_db s22_worst_db isolation_db imbalance_db
print phase_error_deg phase_min_deg phase_max_deg loss_db loss_worst_db
quit
.endc

.end
