* ==============================================================================
* lvlshift.spice  behavioural level shifter
* ==============================================================================
.subckt lvlshift VDD VSS IN OUT
BOUT drive VSS V = v(VDD,VSS)*0.5*(1 + tanh(30*(v(IN,VSS) - 0.6)))
ROUT drive OUT 1k
COUT OUT VSS 40f
.ends lvlshift
