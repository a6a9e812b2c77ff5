.subckt cusp_receiver A B RO EN FS CAN HOLD IBIAS VDDA VCCD VSS
Xcore A B OUT OUTB VCM ENH PDH FSH FSHB CANH CANHB VDDA VSS cusp_core
Xfollower VCM ENH PDH NBIAS VDDA VSS cusp_follower
Xbias IBIAS EN FS CAN VCM ENH PDH FSH FSHB CANH CANHB NBIAS VDDA VCCD VSS cusp_bias
Xoutput OUT OUTB HOLD ENH RO VCCD VSS cusp_output
.ends
