* ==============================================================================
* dff.spice  TSPC positive-edge flip-flop with static output
* ==============================================================================
.subckt dff VDD VSS D CK Q

* input stage, transparent while CK low
XA1   A1    D     VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2   X     CK    A1    VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA3   X     D     VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, PD is settled long before the strobe

* precharge stage
XB1   Y     CK    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2   Y     X     B1    VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB3   B1    CK    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* evaluate stage
XC1   QB    Y     VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ overrides the keeper within the strobe
XC2   QB    CK    C1    VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC3   C1    Y     VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output and keeper
XO1   Q     QB    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XO2   Q     QB    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1   QB    Q     VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds QB while CK is low, about 9 ns of 10 ns
XK2   QB    Q     VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends dff
