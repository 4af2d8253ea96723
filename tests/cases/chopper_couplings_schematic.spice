* Two choppers and a pair, hand-written
.subckt ota1 vdd vss inp inn outp outn chop chopb
xmstraightp gatep chopb inp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xmstraightn gaten chopb inn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xmcrossp gaten chop inp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xmcrossn gatep chop inn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xminp foldn gatep tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.75
xminn foldp gaten tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.75
xmfoldp foldp chopb cascsp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xmfoldn foldn chopb cascsn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xmfoldpx foldp chop
+ cascsn vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xmfoldnx foldn chop cascsp vss sky130_fd_pr__nfet_01v8 w=6 l=0.2
xmcascp outp vbnc cascsp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmcascn outn vbnc cascsn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
.ends
