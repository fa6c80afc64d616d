* ==============================================================================
* vcdl.spice  behavioural delay line
* ==============================================================================
* Sixteen starved stages whose current falls with the coarse code and rises
* with VC2, as in the transistor line.

.subckt vcdl VDD VSS IN VC2 K0 K1 K2 OSC OUT VREF
.param cstage=20f
BSEL s0 VSS V = (v(OSC,VSS)>0.9) ? v(VDD,VSS) - v(OUT,VSS) : v(IN,VSS)
XD1 s0 s1 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD2 s1 s2 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD3 s2 s3 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD4 s3 s4 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD5 s4 s5 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD6 s5 s6 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD7 s6 s7 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD8 s7 s8 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD9 s8 s9 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD10 s9 s10 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD11 s10 s11 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD12 s11 s12 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD13 s12 s13 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD14 s13 s14 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD15 s14 s15 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
XD16 s15 s16 VDD VSS VC2 K0 K1 K2 bhv_stage cstage={cstage}
BOUT drive VSS V = v(VDD,VSS)*0.5*(1 + tanh(30*(v(s16,VSS) - 0.5*v(VDD,VSS))))
ROUT drive OUT 1k
COUT OUT VSS 10f
.ends vcdl

.subckt bhv_stage A Y VDD VSS VC2 K0 K1 K2 cstage=20f
BI VSS Y I = 22e-6*(1 + 6*max(v(VC2,VSS)-0.3,0))/(1 + 0.08*((v(K0,VSS)>0.9) + 2*(v(K1,VSS)>0.9) + 4*(v(K2,VSS)>0.9)))*tanh(8*(v(VDD,VSS)*(v(A,VSS)>0.5*v(VDD,VSS)) - v(Y,VSS)))
CY Y VSS {cstage}
.ends bhv_stage
