* ==============================================================================
* bias.spice  constant-gm current reference and preset dividers
* ==============================================================================
.subckt bias VDD VSS EN IBIAS PRE1 PRE2 PRE3

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
XN1  IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ reference diode, copied by every consumer
XN2  PG    IBIAS NR    VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ K = 4 against XN1
XP1  PG    PG    VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ long L for supply rejection
XP2  IBIAS PG    VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XR1  NR    VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=66                                   $ positive tc offsets the mobility drift

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XS1  KICK  ENB   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weaker than XS2 at every corner
XS2  KICK  IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3  PG    KICK  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XE1  ENB   EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2  ENB   EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3  PG    EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE4  IBIAS ENB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE5  KICK  ENB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Preset dividers
* ------------------------------------------------------------------------------
XR11 VDD   PRE1  VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR12 PRE1  VSS   VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR21 VDD   PRE2  VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR22 PRE2  VSS   VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR31 VDD   PRE3  VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR32 PRE3  VSS   VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=68
XC1  PRE1  VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2  PRE2  VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC3  PRE3  VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bias
