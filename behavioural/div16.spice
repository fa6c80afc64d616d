* ==============================================================================
* div16.spice  behavioural divide-by-16
* ==============================================================================
.subckt div16 VDD VSS CK0 CK1 SEL EN Q
BMUX  ck VSS V = (v(SEL,VSS)>0.9) ? v(CK1,VSS) : v(CK0,VSS)
AIN   [ck EN] [dig_ck dig_en] bhv_adc
AZERO zero bhv_zero
AENB  dig_en enb bhv_inv
AQ1   q1b dig_ck zero enb q1 q1b bhv_dff
AQ2   q2b q1b zero enb q2 q2b bhv_dff
AQ3   q3b q2b zero enb q3 q3b bhv_dff
AQ4   q4b q3b zero enb q4 q4b bhv_dff
AOUT  [q4] [Q] bhv_dac
.model bhv_zero d_pulldown
.ends div16
