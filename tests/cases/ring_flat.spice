* flat ring as an extraction would write it: one subcircuit, inner nets unnamed by the layout
.subckt ring VBN VBP RUN B0 OUTP OUTN VDD VSS
X0 net4 net4 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X1 net4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X2 net3 net3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X3 net3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X4 net4 net1 net10 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 net3 net2 net10 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 net10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X7 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X8 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X9 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X10 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X11 OUTN net3 net11 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X12 OUTP net4 net11 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X13 net11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X14 net1 net1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X15 net1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X16 net2 net2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X17 net2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
X18 net1 OUTP net12 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X19 net2 OUTN net12 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X20 net12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X21 net1 net20 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X22 net20 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 net20 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X24 OUTP net30 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
X25 net30 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ring
