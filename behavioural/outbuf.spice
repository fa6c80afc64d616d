* ==============================================================================
* outbuf.spice  behavioural output buffer
* ==============================================================================
.subckt outbuf VDD VSS IN OUT
BOUT drive VSS V = v(VDD,VSS)*0.5*(1 + tanh(30*(v(IN,VSS) - 0.5*v(VDD,VSS))))
ROUT drive OUT 50
.ends outbuf
