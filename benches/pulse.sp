injection pulse width and delay from the reference input
* ==============================================================================
* pulse.sp  reference receiver and pulse generator timing
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/refbuf.spice
.include circuits/pulsegen.spice

.param vdd    = 1.8
.param period = 10n
.param edge   = 200p

.options method=trap

* ------------------------------------------------------------------------------
* Supply and reference source
* ------------------------------------------------------------------------------
VDD     VDD    0    {vdd}
VREF    SRC    0    pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
RREF    SRC    REF_CLK  50

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------
XREFBUF VDD    0    REF_CLK REFB  refbuf
XPULSE  VDD    0    REFB    PULSE pulsegen
CWREFB  REFB   0    4f   $ est. wire
CLOAD   PULSE  0    10f  $ injection driver gate, edge selector and route

.tran 1p 32n

.control
run

* third reference period, after the start-up edge
let half    = mean(v(VDD))/2
let start   = 20n
let t_ref   = -1
let t_rise  = -1
let t_fall  = -1
let v_peak  = -1
meas tran t_ref  when v(REF_CLK)=$&half rise=1 td=$&start
meas tran t_rise when v(PULSE)=$&half   rise=1 td=$&start
meas tran t_fall when v(PULSE)=$&half   fall=1 td=$&t_rise
meas tran v_peak max  v(PULSE) from=$&start to=$&t_fall

if t_ref < 0 | t_rise < 0 | t_fall < 0 | v_peak < 0
  echo "pulse: measurement failed"
  quit 1
end

let pulse_width_ps  = (t_fall - t_rise)*1e12
let ref_to_pulse_ps = (t_rise - t_ref)*1e12
let pulse_peak_v    = v_peak
echo "pulse_width_ps = $&pulse_width_ps"
echo "ref_to_pulse_ps = $&ref_to_pulse_ps"
echo "pulse_peak_v = $&pulse_peak_v"
quit 0
.endc

.end
