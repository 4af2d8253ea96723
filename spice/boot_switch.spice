* Bootstrapped nfet_01v8 switch: gate at v(in) + vdd while on is high
.subckt boot_switch vdd vss in out on

* on complement
xminvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xminvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* main switch
* 5.33/0.2 gives about 240 ohm at 1.25 V and ss_cold (360 at ss_hot), a 0.35 ns time
* constant on 1 pF at worst
xmsw in gate out vss sky130_fd_pr__nfet_01v8 w=5.33 l=0.2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24

* bootstrap capacitor
* one 250 fF unit against about 20 fF on the gate node keeps 93 % of vdd across the gate
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* off phase: charge the capacitor to vdd, ground the gate
xmbotrst bottom onb vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmtopchg vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgatecas gate vdd gatemid vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmgaterst gatemid onb vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.2 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
xmpoff pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* on phase: capacitor between the input and the gate
* the kick device starts the pull-down of pgate; the gate-driven one then holds
* pgate at v(in), so the top pfet never sees more than vdd across its oxide
xmtopgate gate pgate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbotin bottom gate in vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
xmpkick pgate on bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmphold pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
