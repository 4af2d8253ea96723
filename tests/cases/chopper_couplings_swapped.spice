* Hand-written extraction with the halves of every pair exchanged
.subckt ota1 vdd vss inn inp outn outp chop chopb
X0 gaten chopb inn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X1 inp chopb gatep vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X2 gatep chop inn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X3 gaten chop inp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X4 foldp gaten tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.75
X5 foldn gatep tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.75
X6 foldn chopb cascsn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X7 foldp chopb cascsp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X8 foldn chop cascsp vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X9 foldp chop cascsn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=6 l=0.2
X10 outn vbnc cascsn vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=20 l=0.5
X11 outp vbnc cascsp vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=21.16 as=2.9 ps=21.16 w=20 l=0.5
Cw0 gaten chop 2e-16
Cw1 chop gatep 5e-17
Cw2 gaten chopb 1e-16
Cw3 gatep chopb 0.125f
Cw4 gaten gatep 3e-16
Cw5 foldn chop 4e-17
Cw6 foldn chop
+ 2e-17
Cw7 foldp chop 1e-16
Cw8 foldn vss 5e-15
Cw9 foldp vss 2e-15
Cw10 foldn cascsp 7e-17
Cw11 foldp cascsn 3e-17
Cw12 inn chopb 8e-17
Cw13 inp chopb 8e-17
Cw14 outp chop 9e-16
Cw15 outn chop 4e-16
Cw16 outn chopb 3e-16
.ends
