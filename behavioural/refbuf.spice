* ==============================================================================
* refbuf.spice  behavioural reference receiver
* ==============================================================================
.subckt refbuf VDD VSS IN OUT
BOUT  drive VSS V = v(VDD,VSS)*0.5*(1 + tanh(30*(v(IN,VSS) - 0.5*v(VDD,VSS))))
ROUT  drive OUT 1k
COUT  OUT   VSS 30f
.ends refbuf
