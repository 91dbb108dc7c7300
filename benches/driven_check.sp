ulvane driven-pin cross-check of ul_tgmux2_1 at @CORNER@
.include @MODELS@
.include @NETLIST@
.temp @TEMP@
.options gmin=1e-15 klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

* each source ramps from its first level to its second at ta and back at tb; a level pair that is equal holds
.param vdd=@VDD@ ta=0.1n tb=10n ts=20n ramp=1n load=1f cref_rise=1f cref_fall=1f
.param a0_0=0 a0_1=0 a1_0=0 a1_1=0 s_0=0 s_1=0 ref_0=0 ref_1=0

* A0 and A1 through the stated driver's output resistance, rising while the source lies above the pin
.param rrise=@RISE_OHM@ rfall=@FALL_OHM@
Vpwr vpwr 0 {vdd}
Va0 a0d 0 pwl(0 {a0_0} {ta} {a0_0} {ta+ramp} {a0_1} {tb} {a0_1} {tb+ramp} {a0_0})
Va1 a1d 0 pwl(0 {a1_0} {ta} {a1_0} {ta+ramp} {a1_1} {tb} {a1_1} {tb+ramp} {a1_0})
Vs s 0 pwl(0 {s_0} {ta} {s_0} {ta+ramp} {s_1} {tb} {s_1} {tb+ramp} {s_0})
Ba0 a0d a0 i=(v(a0d) - v(a0)) / (v(a0d) > v(a0) ? {rrise} : {rfall})
Ba1 a1d a1 i=(v(a1d) - v(a1)) / (v(a1d) > v(a1) ? {rrise} : {rfall})
Xmux a0 a1 s 0 0 vpwr vpwr x ul_tgmux2_1
Cx x 0 {load}

* the reference: the ramping pin's driver with only the pin's own capacitance on it, where STA's arrival stands,
* once with the pin's rise capacitance and once with its fall capacitance
Vref refd 0 pwl(0 {ref_0} {ta} {ref_0} {ta+ramp} {ref_1} {tb} {ref_1} {tb+ramp} {ref_0})
Brefr refd refr i=(v(refd) - v(refr)) / (v(refd) > v(refr) ? {rrise} : {rfall})
Crefr refr 0 {cref_rise}
Breff refd reff i=(v(refd) - v(reff)) / (v(refd) > v(reff) ? {rrise} : {rfall})
Creff reff 0 {cref_fall}

* each run sets the parameters above, and is appended by tests/test_driven_crosscheck.py
