* ==============================================================================
* ldo.spice  behavioural ring regulator
* ==============================================================================
.subckt ldo VDD VSS EN VREFC VC1 PRE1 VREG VREF
BOUT drive VSS V = (v(EN,VSS)>0.9)*(v(VREFC,VSS) + (v(VC1,VSS) - v(PRE1,VSS))/8)
ROUT drive VREG 2
CDEC VREG VSS 20p
.ends ldo
