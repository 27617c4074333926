* MTAIL a pfet where the sizing has an nfet
.subckt correlator VDD VSS RFP RFN LOP LON OUTP OUTN RST RSTB TRIM[9] TRIM[8] TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2]
+ TRIM[1] TRIM[0] IBIAS VCM
XMTAIL TAIL IBIAS VSS VSS sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2
XMLP YP G VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XMSW3 D3 TRIM[3] VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XCINT0 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
