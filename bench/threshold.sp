cusp-receiver differential thresholds and hysteresis, slow triangular sweep
.param vdd=3.3 vccd=1.8 vcm=2.5
.include common.inc
.include receiver.inc
.include sweep.inc

.meas tran vrise find v(ab) when v(ro)={vccd/2} td={tstart} rise=1
.meas tran vfall find v(ab) when v(ro)={vccd/2} td={tstart} fall=1
.meas tran vth_rise_mv param='vrise*1e3'
.meas tran vth_fall_mv param='vfall*1e3'
.meas tran hysteresis_mv param='(vrise-vfall)*1e3'
.tran 1n {tstart+2*tramp}
.save v(ab) v(ro)
.end
