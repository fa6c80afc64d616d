* ==============================================================================
* refbuf.spice  reference clock receiver
* ==============================================================================
.subckt refbuf VDD VSS IN OUT

* input stage
XP1  A   IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ trip point near VDD/2 for the slow pad edge
XN1  A   IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* output stage
XP2  OUT A   VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ fanout 3, edges near 60 ps into pulsegen and the logic
XN2  OUT A   VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
.ends refbuf
