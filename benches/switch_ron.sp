Warlet switch on-resistance
.options num_threads=1

* SUPPLY AND SWEEP
Vdd vdd 0 {vdd}
Vsweep x 0 0

* TRANSMISSION GATE AT VCM +- 0.35 V
* Both terminals straddle the sweep point by 0.5 mV, so Ron = 1 mV / I.
Btgmid tgmid 0 V = v(vdd)/2 - 0.35 + 0.7*v(x)
Vtg tga tgmid 0.5m
Btgb tgb 0 V = v(tgmid) - 0.5m
Xtg tga tgb vdd 0 vdd 0 warlet_tg
Btgg tgg 0 V = abs(i(Vtg))/1m

* NMOS SWITCH AT VCMI 0.4 TO 0.5 V
Bnswmid nswmid 0 V = 0.4 + 0.1*v(x)
Vnsw nswa nswmid 0.5m
Bnswb nswb 0 V = v(nswmid) - 0.5m
Xnsw nswa nswb vdd 0 warlet_nsw
Bnswg nswg 0 V = abs(i(Vnsw))/1m

.dc Vsweep 0 1 0.01

* WORST CASE OVER THE SWEEP
.meas dc g_tg_min_siemens min v(tgg)
.meas dc g_nsw_min_siemens min v(nswg)
.meas dc ron_tg_max_ohm param='1/g_tg_min_siemens'
.meas dc ron_nsw_max_ohm param='1/g_nsw_min_siemens'

.end
