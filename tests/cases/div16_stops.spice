* ==============================================================================
* div16_stops.spice  divide-by-16 whose output stops after 300 ns
* ==============================================================================
.model tb_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model tb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.model tb_dff d_dff(clk_delay=40e-12 set_delay=40e-12 reset_delay=40e-12 rise_delay=1e-12 fall_delay=1e-12)
.model tb_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model tb_zero d_pulldown

.subckt div16 VDD VSS CK0 CK1 SEL EN Q
BMUX  ck VSS V = (v(SEL,VSS)>0.9) ? v(CK1,VSS) : v(CK0,VSS)
AIN   [ck EN] [dig_ck dig_en] tb_adc
AZERO zero tb_zero
AENB  dig_en enb tb_inv
AQ1   q1b dig_ck zero enb q1 q1b tb_dff
AQ2   q2b q1  zero enb q2 q2b tb_dff
AQ3   q3b q2  zero enb q3 q3b tb_dff
AQ4   q4b q3  zero enb q4 q4b tb_dff
AOUT  [q4] [qrun] tb_dac
BSTOP Q    VSS  V = time < 300n ? v(qrun,VSS) : 0
.ends div16
