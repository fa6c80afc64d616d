* ==============================================================================
* ring.spice  behavioural five-stage ring with injection
* ==============================================================================
* Each stage drives its node toward the inverse of the previous one with a
* conductance that grows with VREG, which gives the transistor ring's tuning.

.subckt ring VREG VDD VSS PULSE INJ_EN VC3 N1 N2 N3 N4 N5
.param gain_s=1.95e-4 cnode=20f
B1 VSS N2 I = {gain_s}*max(v(VREG,VSS)-0.55,0.01)**1.3*(v(VREG,VSS)*0.5*(1 - tanh(12*(v(N1,VSS)/max(v(VREG,VSS),0.1) - 0.5))) - v(N2,VSS))
B2 VSS N3 I = {gain_s}*max(v(VREG,VSS)-0.55,0.01)**1.3*(v(VREG,VSS)*0.5*(1 - tanh(12*(v(N2,VSS)/max(v(VREG,VSS),0.1) - 0.5))) - v(N3,VSS))
B3 VSS N4 I = {gain_s}*max(v(VREG,VSS)-0.55,0.01)**1.3*(v(VREG,VSS)*0.5*(1 - tanh(12*(v(N3,VSS)/max(v(VREG,VSS),0.1) - 0.5))) - v(N4,VSS))
B4 VSS N5 I = {gain_s}*max(v(VREG,VSS)-0.55,0.01)**1.3*(v(VREG,VSS)*0.5*(1 - tanh(12*(v(N4,VSS)/max(v(VREG,VSS),0.1) - 0.5))) - v(N5,VSS))
B5 VSS N1 I = {gain_s}*max(v(VREG,VSS)-0.55,0.01)**1.3*(v(VREG,VSS)*0.5*(1 - tanh(12*(v(N5,VSS)/max(v(VREG,VSS),0.1) - 0.5))) - v(N1,VSS))
C1 N1 VSS {cnode}
C2 N2 VSS {cnode}
C3 N3 VSS {cnode}
C4 N4 VSS {cnode}
C5 N5 VSS {cnode}

* injection switch, slope from VC3
BINJ N1 N2 I = v(N1,N2)*2e-3*(0.5 + 0.5*v(VC3,VSS))*0.25*(1 + tanh(20*(v(PULSE,VSS) - 0.9)))*(1 + tanh(20*(v(INJ_EN,VSS) - 0.9)))

* supply current of the stages
RLOAD VREG VSS 5k
.ends ring
