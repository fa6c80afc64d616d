* ==============================================================================
* outbuf.spice  tapered output chain into the next stage
* ==============================================================================
.subckt outbuf VDD VSS IN OUT

* input stage
XP1  A   IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ small input to keep SOUT light
XN1  A   IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* taper
XP2  B   A   VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58    $ fanout about 2.7 a stage
XN2  B   A   VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XP3  C   B   VDD VDD sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58
XN3  C   B   VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

* output stage
XP4  OUT C   VDD VDD sky130_fd_pr__pfet_01v8 w=30  l=0.15 ad=8.7   as=8.7   pd=60.58 ps=60.58  $ 150 fF route plus clkbuf_16 input, p:n 3 for equal edges
XN4  OUT C   VSS VSS sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
.ends outbuf
