* ==============================================================================
* logic.spice  shared models of the behavioural blocks
* ==============================================================================
* XSPICE bridges default to 1 ns delays, so every model sets its own.

.model bhv_adc  adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_dac  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.model bhv_dff  d_dff(clk_delay=40e-12 set_delay=40e-12 reset_delay=40e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bhv_and  d_and(rise_delay=10e-12 fall_delay=10e-12)
.model bhv_inv  d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model bhv_sw   sw(vt=0.9 vh=0.05 ron=200 roff=1e12)
