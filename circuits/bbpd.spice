* ==============================================================================
* bbpd.spice  sense-amplifier flip-flop for the delay-line edge
* ==============================================================================
.subckt bbpd VDD VSS D CK PD

* local complement of D
XDP   DB    D     VDD   VDD  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter skew is a static offset
XDN   DB    D     VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58

* tail and input pair
XT    TAIL  CK    VSS   VSS  sky130_fd_pr__nfet_01v8   w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fast turn-on keeps the sampling aperture short
XI1   SP    D     TAIL  VSS  sky130_fd_pr__nfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm for the initial imbalance
XI2   SN    DB    TAIL  VSS  sky130_fd_pr__nfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH   SP    VDD   SN    VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ short keeps both sides conducting after D moves on

* regenerative latch
XN1   OP    ON    SP    VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration against the OP and ON load
XN2   ON    OP    SN    VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1   OP    ON    VDD   VDD  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2   ON    OP    VDD   VDD  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
XR1   OP    CK    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR2   ON    CK    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR3   SP    CK    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the pair drains every cycle
XR4   SN    CK    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set and reset inverters
XB1   SET   OP    VDD   VDD  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the only load on OP and ON, the same whatever the last decision
XB2   SET   OP    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XB3   RST   ON    VDD   VDD  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4   RST   ON    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58

* latch drivers
XB5   SETB  SET   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6   SETB  SET   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XB7   RSTB  RST   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB8   RSTB  RST   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58

* output latch, driven both ways
XU1   LB    SET   VSS   VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2   LB    RSTB  VDD   VDD  sky130_fd_pr__pfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3   LA    RST   VSS   VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4   LA    SETB  VDD   VDD  sky130_fd_pr__pfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5   LA    LB    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keepers, the drivers set the latch
XU6   LA    LB    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XU7   LB    LA    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42
XU8   LB    LA    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.3  ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver and its mirror load
XO1   PD    LB    VDD   VDD  sky130_fd_pr__pfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three flip-flop inputs and route
XO2   PD    LB    VSS   VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO3   LD    LA    VDD   VDD  sky130_fd_pr__pfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO4   LD    LA    VSS   VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bbpd
