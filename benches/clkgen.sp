Warlet clock generator: non-overlap, early-phase lead and settling windows on the core's own switch load
.include ../cells/warlet_core.spice
.include ../cells/warlet_int1.spice
.include ../cells/warlet_int2.spice
.include ../cells/warlet_int3.spice
.include harness.inc
.param vdd=1.8
vinputp inp_source 0 {vdd/2}
vinputn inn_source 0 {vdd/2}

* Seven clock periods, then the one that starts with the clock edge at 885 ns
.tran 0.2n 1.05u 0 0.2n
.save v(xdut.phi1) v(xdut.phi2) v(xdut.phi1e) v(xdut.phi2e)

* EDGES
.meas tran phi2_fall find time when v(xdut.phi2)='vdd/2' fall=1 td=875n
.meas tran phi1_rise find time when v(xdut.phi1)='vdd/2' rise=1 td=875n
.meas tran phi1e_fall find time when v(xdut.phi1e)='vdd/2' fall=1 td=875n
.meas tran phi1_fall find time when v(xdut.phi1)='vdd/2' fall=1 td=875n
.meas tran phi2_rise find time when v(xdut.phi2)='vdd/2' rise=1 td=875n
.meas tran phi2e_fall find time when v(xdut.phi2e)='vdd/2' fall=1 td=950n
.meas tran phi2_end find time when v(xdut.phi2)='vdd/2' fall=1 td=950n

* NON-OVERLAP
.meas tran gap21_ns param='(phi1_rise - phi2_fall)*1e9'
.meas tran gap12_ns param='(phi2_rise - phi1_fall)*1e9'

* EARLY PHASES
.meas tran lead1_ns param='(phi1_fall - phi1e_fall)*1e9'
.meas tran lead2_ns param='(phi2_end - phi2e_fall)*1e9'

* SETTLING WINDOWS
.meas tran window1_ns param='(phi1e_fall - phi1_rise)*1e9'
.meas tran window2_ns param='(phi2e_fall - phi2_rise)*1e9'
.end
