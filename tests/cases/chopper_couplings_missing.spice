* Hand-written extraction that lacks the net gaten
.subckt ota1 vdd vss inp inn outp outn chop chopb
X0 gatep chopb inp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X3 gatep chop inn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X4 foldn gatep tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.75
X6 foldp chopb cascsp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X7 foldn chopb cascsn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X8 foldp chop cascsn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X9 foldn chop cascsp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X10 outp vbnc cascsp vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=20 l=0.5
X11 outn vbnc cascsn vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=20 l=0.5
Cw0 gatep chop 2e-16
Cw2 gatep chopb 1e-16
Cw5 foldp chop 4e-17
Cw6 foldp chop
+ 2e-17
Cw7 foldn chop 1e-16
Cw8 foldp vss 5e-15
Cw9 foldn vss 2e-15
Cw10 foldp cascsn 7e-17
Cw11 foldn cascsp 3e-17
Cw12 inp chopb 8e-17
Cw13 inn chopb 8e-17
Cw14 outn chop 9e-16
Cw15 outp chop 4e-16
Cw16 outp chopb 3e-16
.ends
