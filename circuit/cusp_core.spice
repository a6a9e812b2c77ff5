.subckt cusp_core A B OUT OUTB VCM ENH PDH FSH FSHB CANH CANHB VDDA VSS
Xnetwork A B INP INN VCM OUT OUTB PDH FSH FSHB CANH CANHB VDDA VSS cusp_network
Xpreamp INP INN OUTP OUTN PDH VDDA VSS cusp_preamp
Xcomparator OUTP OUTN OUT OUTB ENH PDH VDDA VSS cusp_comparator
.ends
