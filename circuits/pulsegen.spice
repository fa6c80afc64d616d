* ==============================================================================
* pulsegen.spice  injection pulse on each rising reference edge
* ==============================================================================
.subckt pulsegen VDD VSS REF PULSE

* delayed inverse of REF
XP1  D1    REF VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ chain length l sets the 180 ps width
XN1  D1    REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2  D2    D1  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN2  D2    D1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3  REFBD D2  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN3  REFBD D2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REF and delayed inverse
XP4  ND    REF   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP5  ND    REFBD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4  ND    REF   M   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ REF on top so the fast edge does not wait on M
XN5  M     REFBD VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ series pair 2x for a sharp pulse start

* output driver
XP6  PULSE ND  VDD VDD sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ about 20 fF of injection gate, edge selector and route
XN6  PULSE ND  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends pulsegen
