cusp-receiver settled hysteresis at -40, 27 and 105 C, common mode 2.5 V
.param vdd=3.3 vccd=1.8 vcm=2.5
.include common.inc
.include receiver.inc
.include sweep.inc
.include sweep_receiver.inc

.control
set temperatures = ( -40 27 105 )
.endc
.include settled.inc
.end
