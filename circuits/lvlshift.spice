* ==============================================================================
* lvlshift.spice  ring node to 1.8 V clock, AC-coupled
* ==============================================================================
.subckt lvlshift VDD VSS IN OUT

* coupling
XC1  IN A   sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                   $ about 32 fF, several times the load on A, so most of the ring swing reaches the gate
CwIN IN VSS 1.5f                                                                                 $ est. wire, MIM bottom plate and tap route

* self-biased first stage
XR1  A   B   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=34                                           $ about 250 kohm, bias settles in about 10 ns
XP1  B   A   VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58    $ trip point near VDD/2
XN1  B   A   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58    $ small: load on the coupling divider

* restoring stages
XP2  C   B   VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58    $ same ratio as the first stage
XN2  C   B   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP3  D   C   VDD VDD sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ taper 2x
XN3  D   C   VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* output driver
XP4  OUT D   VDD VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 60 fF of SOUT load, edges near 70 ps
XN4  OUT D   VSS VSS sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
.ends lvlshift
