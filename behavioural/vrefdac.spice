* ==============================================================================
* vrefdac.spice  behavioural coarse reference DAC
* ==============================================================================
.subckt vrefdac VDD VSS C0 C1 C2 C3 C4 C5 VREFC VREF
BOUT drive VSS V = 1.0 + 0.45/63*((v(C0,VSS)>0.9) + 2*(v(C1,VSS)>0.9) + 4*(v(C2,VSS)>0.9) + 8*(v(C3,VSS)>0.9) + 16*(v(C4,VSS)>0.9) + 32*(v(C5,VSS)>0.9))
ROUT drive VREFC 10k
COUT VREFC VSS 1p
.ends vrefdac
