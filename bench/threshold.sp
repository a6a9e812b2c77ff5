cusp-receiver settled differential thresholds and hysteresis
.param vdd=3.3 vccd=1.8 vcm=2.5
.include common.inc
.include receiver.inc
.include sweep.inc
.include sweep_receiver.inc

.control
set temperatures = ( 999 )
.endc
.include settled.inc
.end
